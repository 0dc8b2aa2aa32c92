"""CPU time of whole-modulator runs, read from their ngspice logs, and of a model run."""

import re
import sys

LIMIT_S = 600.0
MODEL_LIMIT_S = 120.0
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
MODEL_PATTERN = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$")


class CpuError(Exception):
    pass


def analysis_seconds(path, pattern=PATTERN):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CpuError(f"{path}: cannot read the log ({error.strerror})") from error
    found = [pattern.match(line.strip()) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise CpuError(f"{path}: {len(found)} analysis time lines, exactly one expected")
    return float(found[0].group(1))


def model_seconds(path):
    """CPU time that the model bench prints for itself and every process it started."""
    return analysis_seconds(path, MODEL_PATTERN)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.cpu RUN_LOG... [--model COMMAND_LOG]", file=sys.stderr)
        return 2
    paths = argv[1:]
    model = None
    if "--model" in paths:
        at = paths.index("--model")
        if at + 1 >= len(paths):
            print("cpu: --model needs the model bench's log", file=sys.stderr)
            return 2
        model = paths[at + 1]
        paths = paths[:at] + paths[at + 2:]

    failed = False
    checks = [(path, analysis_seconds, LIMIT_S) for path in paths]
    if model:
        checks.append((model, model_seconds, MODEL_LIMIT_S))
    for path, read, limit in checks:
        try:
            seconds = read(path)
        except (CpuError, ValueError) as error:
            print(f"cpu: {error}", file=sys.stderr)
            failed = True
            continue
        verdict = "within" if seconds <= limit else "over"
        print(f"{path}: {seconds / 60:.2f} CPU minutes, {verdict} the {limit / 60:g}-minute budget")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

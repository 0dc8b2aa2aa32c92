"""CPU time of whole-modulator runs, read from their ngspice logs."""

import re
import sys

LIMIT_S = 600.0
PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class CpuError(Exception):
    pass


def analysis_seconds(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CpuError(f"{path}: cannot read the log ({error.strerror})") from error
    found = [PATTERN.match(line.strip()) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise CpuError(f"{path}: {len(found)} analysis time lines, exactly one expected")
    return float(found[0].group(1))


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m measure.cpu RUN_LOG...", file=sys.stderr)
        return 2
    failed = False
    for path in argv[1:]:
        try:
            seconds = analysis_seconds(path)
        except (CpuError, ValueError) as error:
            print(f"cpu: {error}", file=sys.stderr)
            failed = True
            continue
        verdict = "within" if seconds <= LIMIT_S else "over"
        print(f"{path}: {seconds / 60:.2f} CPU minutes, {verdict} the 10-minute budget")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

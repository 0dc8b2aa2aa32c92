"""Model bench: the block runs of this corner and seed, then the loop model, DWA on and off."""

import os
import resource
import subprocess
import sys

from model import fft
from model.blocks import ROOT, BenchError, command_setting, need, parameters, run_blocks

BINARY = ROOT / "build" / "model" / "robsig_model"

POINTS = 65536
SETTLE_CYCLES = 1024
SIGNAL_BIN = 107                  # odd and prime, so 65,536 samples hold whole periods; 10.4 kHz
LEVEL_DBFS = -3.0
INJECTED_MISMATCH_PCT = 1.0
SWEEP_DBFS = [-80, -60, -40, -30, -20, -12, -9, -6, -5, -4, -3.5, -3, -2.5, -2, -1.75, -1.5,
              -1.25, -1, -0.75, -0.5, -0.25, 0]
STABLE_DROP_DB = 3.0

# MODEL RUNS
def run_model(folder, name, seed, amplitude, dwa=True, mismatch_pct=0.0, extra=()):
    record = folder / f"{name}.txt"
    command = [str(BINARY), f"+params={folder / 'params.txt'}", f"+out={record}",
               f"+cycles={SETTLE_CYCLES + POINTS}", f"+amplitude={amplitude}", f"+bin={SIGNAL_BIN}",
               f"+points={POINTS}", f"+seed={seed}", f"+dwa={int(dwa)}", f"+mismatch_pct={mismatch_pct}", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    codes, states = read_record(record)
    record.unlink()
    return codes, states


def read_record(path):
    codes, states = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 6:
                raise BenchError(f"{path}, line {number}: expected code, d, v1 and v2 at the decision and after")
            codes.append(int(fields[0]))
            states.append((float(fields[2]), float(fields[3])))
    if len(codes) != SETTLE_CYCLES + POINTS:
        raise BenchError(f"{path}: {len(codes)} cycles, {SETTLE_CYCLES + POINTS} expected")
    return codes[SETTLE_CYCLES:], states[SETTLE_CYCLES:]


def analysed(codes):
    return fft.analyse([(code - 4) / 4 for code in codes], SIGNAL_BIN)


def main():
    setting = command_setting("model", BINARY)
    if setting is None:
        return 2
    folder, header, netlist = setting
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        figures = run_blocks(folder, header, netlist)
        (folder / "params.txt").write_text(parameters(figures))
        amplitude = 10 ** (LEVEL_DBFS / 20)
        results = {}
        for name, dwa, mismatch in (("dwa", True, 0.0), ("nodwa", False, 0.0),
                                    ("dwa_1pct", True, INJECTED_MISMATCH_PCT),
                                    ("nodwa_1pct", False, INJECTED_MISMATCH_PCT)):
            codes, _ = run_model(folder, name, seed, amplitude, dwa, mismatch)
            results[name] = analysed(codes)
            fft.write_spectrum(folder / f"{name}_spectrum.txt", [(code - 4) / 4 for code in codes])

        sweep = []
        for level in SWEEP_DBFS:
            codes, _ = run_model(folder, f"sweep_{level:g}", seed, 10 ** (level / 20))
            sweep.append((level, analysed(codes)["sndr_db"]))
        with open(folder / "sweep.txt", "w") as handle:
            handle.writelines(f"{level:g} {sndr:.3f}\n" for level, sndr in sweep)
        peak_level, peak = max(sweep, key=lambda point: point[1])
        stable = peak_level
        for level, sndr in sweep:
            if level > peak_level:
                if sndr < peak - STABLE_DROP_DB:
                    break
                stable = level
    except (BenchError, OSError, ValueError, fft.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {results['dwa']['sndr_db']:.2f}")
    print(f"sfdr_db = {results['dwa']['sfdr_db']:.2f}")
    print(f"sndr_nodwa_db = {results['nodwa']['sndr_db']:.2f}")
    print(f"sfdr_nodwa_db = {results['nodwa']['sfdr_db']:.2f}")
    print(f"sfdr_1pct_db = {results['dwa_1pct']['sfdr_db']:.2f}")
    print(f"sndr_1pct_db = {results['dwa_1pct']['sndr_db']:.2f}")
    print(f"sfdr_1pct_nodwa_db = {results['nodwa_1pct']['sfdr_db']:.2f}")
    print(f"sndr_1pct_nodwa_db = {results['nodwa_1pct']['sndr_db']:.2f}")
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_level_dbfs = {peak_level:g}")
    print(f"max_stable_dbfs = {stable:g}")
    print(f"noise_estimate_uv = {need(figures, 'noise', 'inband_noise_uv'):.2f}")
    # The quantizer rows read the quantizer deck that this bench runs for its own terms, at
    # the same corner and sample, rather than a second run of the same deck.
    print(f"quantizer_max_threshold_error_mv = {need(figures, 'quantizer', 'max_threshold_error_mv'):.6g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Agree bench: the modulator on transistors and the model from the same reset state and input."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from measure.codes import UNITS, ph2_windows
from measure.edges import crossings, value_at
from measure.records import RecordError, read_table
from model.blocks import BenchError, command_setting, parameters, run_blocks, run_deck
from model.bench import BINARY

DECK = "benches/agree.sp"
PERIOD = 156.25e-9
RESET_CYCLES = 2
SETTLE_CYCLES = 16
MEASURED_CYCLES = 128
LSB = 0.125                       # of v2, differential
B2 = 2.0                          # v1 reaches v2 times Cs2 / Cf2
BEFORE_RELEASE = 0.2e-9
# The thresholds are applied to single decisions, so their search goes on to 0.25 mV brackets
# in place of the model bench's 2 mV: a threshold known to +/-1 mV flips every decision whose
# v2 lands within that of it.
QUANTIZER_SETTINGS = {"resolution": "0.00025"}


# TRANSISTOR RECORD
def transistor_cycles(path):
    """Per cycle from the first: input, v1 and v2 at the decision, d fed back, code."""
    columns = ["time", "ph1", "ph2", "v1p", "v1n", "v2p", "v2n", "vin", "vdd"] + [f"d{unit}" for unit in range(UNITS)]
    table = read_table(path, columns)
    time, vdd = table["time"], table["vdd"][-1]
    releases = crossings(time, table["ph1"], vdd / 2, "fall")
    cycles = {}
    for rise, fall in ph2_windows(time, table["ph2"], vdd):
        index = round((rise - PERIOD / 2) / PERIOD)
        earlier = [release for release in releases if release < rise]
        if not earlier or rise - earlier[-1] > PERIOD / 2:
            raise BenchError(f"no ph1 fall just before the ph2 pulse at {rise * 1e9:.2f} ns")
        when = earlier[-1] - BEFORE_RELEASE
        middle = (rise + fall) / 2
        bits = [value_at(time, table[f"d{unit}"], middle) > vdd / 2 for unit in range(UNITS)]
        cycles[index] = {
            "u": value_at(time, table["vin"], earlier[-1]),
            "v1": value_at(time, table["v1p"], when) - value_at(time, table["v1n"], when),
            "v2": value_at(time, table["v2p"], when) - value_at(time, table["v2n"], when),
            "d": sum(bit << unit for unit, bit in enumerate(bits)),
            "code": sum(bits),
        }
    count = SETTLE_CYCLES + MEASURED_CYCLES + 1   # the last for the replay's final state
    missing = [index for index in range(count) if index not in cycles]
    if missing:
        raise BenchError(f"{path}: cycles {missing[:5]} have no complete ph2 pulse")
    return [cycles[index] for index in range(count)]


# MODEL RUNS
def run_model(folder, name, cycles, replay=False):
    inputs = folder / f"{name}_input.txt"
    inputs.write_text("".join(f"{cycle['u']:.9f}\n" for cycle in cycles))
    command = [str(BINARY), f"+params={folder / 'params.txt'}", f"+out={folder / name}.txt",
               f"+cycles={len(cycles)}", f"+reset={RESET_CYCLES}", "+noise=0", f"+input={inputs}"]
    if replay:
        replayed = folder / f"{name}_d.txt"
        replayed.write_text("".join(f"{cycle['d']:02x} {cycle['v1']:.9f} {cycle['v2']:.9f}\n" for cycle in cycles))
        command.append(f"+replay={replayed}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    lines = (folder / f"{name}.txt").read_text().splitlines()
    if len(lines) != len(cycles):
        raise BenchError(f"model run {name} wrote {len(lines)} cycles, {len(cycles)} expected")
    rows = []
    for line in lines:
        code, d, v1, v2, v1_next, v2_next = line.split()
        rows.append({"code": int(code), "d": int(d, 16), "v1": float(v1), "v2": float(v2),
                     "v1_next": float(v1_next), "v2_next": float(v2_next)})
    return rows


# COMPARISONS
def max_cumulative_difference(model, transistors):
    total, worst = 0, 0
    measured = slice(SETTLE_CYCLES, SETTLE_CYCLES + MEASURED_CYCLES)
    for ours, theirs in zip(model[measured], transistors[measured]):
        total += ours["code"] - theirs["code"]
        worst = max(worst, abs(total))
    return worst


def disagreeing_decisions(thresholds, transistors):
    return sum(sum(cycle["v2"] > threshold for threshold in thresholds) != cycle["code"]
               for cycle in transistors[SETTLE_CYCLES:SETTLE_CYCLES + MEASURED_CYCLES])


def replay_errors(replayed, transistors):
    """Largest one-cycle v1 and v2 errors in LSB of v2: each measured cycle starts the model
    from the transistors' states, and its result is held against their next states."""
    first = SETTLE_CYCLES
    pairs = list(zip(replayed[first:first + MEASURED_CYCLES], transistors[first + 1:first + MEASURED_CYCLES + 1]))
    if len(pairs) < MEASURED_CYCLES:
        raise BenchError(f"{len(pairs)} cycles to replay, {MEASURED_CYCLES} needed")
    v1 = max(abs(ours["v1_next"] - theirs["v1"]) for ours, theirs in pairs)
    v2 = max(abs(ours["v2_next"] - theirs["v2"]) for ours, theirs in pairs)
    return v1 * B2 / LSB, v2 / LSB


def main():
    setting = command_setting("agree", BINARY)
    if setting is None:
        return 2
    folder, header, netlist = setting

    try:
        # The transistor run needs nothing from the block decks, so it runs beside them.
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistor_run = pool.submit(run_deck, "transistors", DECK, None, folder, header, netlist)
            figures = run_blocks(folder, header, netlist, {"quantizer": QUANTIZER_SETTINGS})
            transistor_run.result()
        (folder / "params.txt").write_text(parameters(figures))
        thresholds = [figures["quantizer"][f"threshold_{m}_mv"] / 1000 for m in range(UNITS)]
        transistors = transistor_cycles(folder / "transistors" / "agree.dat")
        model = run_model(folder, "model", transistors)
        replayed = run_model(folder, "replay", transistors, replay=True)
    except (BenchError, RecordError, OSError, ValueError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    v1_error, v2_error = replay_errors(replayed, transistors)
    print(f"max_cum_diff_codes = {max_cumulative_difference(model, transistors)}")
    print(f"decisions_disagree = {disagreeing_decisions(thresholds, transistors)}")
    print(f"replay_v1_error_lsb = {v1_error:.4f}")
    print(f"replay_v2_error_lsb = {v2_error:.4f}")
    print(f"replay_state_error_lsb = {max(v1_error, v2_error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Block runs at one corner and seed, and the model parameters that they set."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETTLE_NS = 60.0                  # the settling rows' point; the integrate phase is at least 65 ns

FIGURE = re.compile(r'^"?\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*"?$')


class BenchError(Exception):
    pass


# BLOCK RUNS
# Each deck runs as signoff runs a plain deck: the corner's header and the cells of this
# corner and seed ahead of it, $ROOT replaced.
BLOCKS = {
    "quantizer": ("benches/quantizer.sp", None),
    "array_ac": ("benches/array_ac.sp", ["python3", "-m", "measure.array", "array_ac.dat"]),
    "array2_ac": ("benches/array2_ac.sp", ["python3", "-m", "measure.array", "array2_ac.dat", "--sampling"]),
    "int1_settle": ("benches/int1_settle.sp", ["python3", "-m", "measure.settle", "int1_settle.dat"]),
    "int2_settle": ("benches/int2_settle.sp", ["python3", "-m", "measure.settle", "int2_settle.dat", "--output", "v2"]),
    "ota1_dc": ("model/decks/ota1_dc.sp", None),
    "ota2_dc": ("model/decks/ota2_dc.sp", None),
    "noise": ("model/decks/noise.sp", None),
}


def figures_in(text, where):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise BenchError(f"{where}: {match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    return found


def flattened(path):
    """The deck with the project's own .include files written in place, as signoff runs it.
    ngspice runs the .control sections of included files out of order otherwise."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include":
            included = (path.parent / fields[1]).resolve()
            if ROOT in included.parents:
                lines.append(flattened(included))
                continue
        lines.append(line)
    return "\n".join(lines)


def with_settings(text, settings, deck):
    """The deck with each named control line 'let NAME = VALUE' set to the given value; each
    line must stand once, so that a renamed setting fails instead of being ignored."""
    for name, value in (settings or {}).items():
        text, count = re.subn(rf"^let {re.escape(name)} = \S+$", f"let {name} = {value}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck} has {count} lines 'let {name} = ...', 1 expected")
    return text


def run_deck(name, deck, post, folder, header, netlist, settings=None):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    title, body = with_settings(flattened(ROOT / deck), settings, deck).split("\n", 1)
    (work / "run.sp").write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")

    with open(work / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck} failed at this corner (exit {result.returncode}), see {work / 'run.log'}")
    # ngspice goes on when a code model's library is missing, and the logic then never acts
    for sign in ("Cannot open shared library", "failed to load"):
        if sign in text:
            raise BenchError(f"{deck}: ngspice says '{sign}', see {work / 'run.log'}")
    figures = figures_in(text, deck)

    if post:
        result = subprocess.run(post, cwd=work, capture_output=True, text=True,
                                env={**os.environ, "PYTHONPATH": str(ROOT)})
        (work / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{' '.join(post[:3])} failed on {deck}: {result.stderr.strip()}")
        figures.update(figures_in(result.stdout, deck))
    return figures


def run_blocks(folder, header, netlist, settings=None):
    """Every block deck, two at a time: the quantizer deck takes about as long as the rest.
    settings maps a block to the control-block values that its deck takes in place of its own."""
    settings = settings or {}
    unknown = set(settings) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no block deck named {', '.join(sorted(unknown))}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_deck, name, deck, post, folder, header, netlist, settings.get(name))
                for name, (deck, post) in BLOCKS.items()}
        return {name: run.result() for name, run in runs.items()}


def command_setting(bench, binary):
    """Run folder, header and netlist of a command bench, or None once the gap is printed."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"{bench}: {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return None
    if not binary.exists():
        print(f"{bench}: {binary} is missing; run make model", file=sys.stderr)
        return None
    return folder, header, netlist


def need(figures, block, name):
    if name not in figures.get(block, {}):
        raise BenchError(f"{BLOCKS[block][0]} printed no {name}")
    return figures[block][name]


# SETTLING TERMS
# The model settles each step by slewing and then a single pole. Its time constant is the
# one that gives the block run's own error at 60 ns for the block run's step and slew rate.
def settled_error(step, slew, tau, time):
    if step <= slew * tau:
        return math.exp(-time / tau)
    slewing = step / slew - tau
    if slewing >= time:
        return 1 - slew * time / step
    return slew * tau * math.exp(-(time - slewing) / tau) / step


def fitted_tau(step, slew, error, time=SETTLE_NS):
    low, high = 0.01, time
    if not settled_error(step, slew, low, time) < error < settled_error(step, slew, high, time):
        raise BenchError(f"no time constant gives {error:.3g} of a {step:.3f} V step at {slew:.3f} V/ns")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if settled_error(step, slew, middle, time) < error:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# LOOP COEFFICIENTS
# The integrator of the model takes a step to pole x state + scale x charge, with the OTA gain
# A at the new output and a the sampling over the feedback capacitance. The settling runs end
# fully settled, so their start and final values give the charge, and with it the
# coefficient: int1 takes +1 FS against code 0, a charge of 2 a1, and int2 code 0 with v1 at
# zero, a charge of c2. b2 follows from c2 by the second array's own capacitances.
def gain_at(curve, output_level):
    """OTA gain, linear, interpolated in dB on the sorted (level, gain_db) curve as the model does."""
    if output_level <= curve[0][0]:
        return 10 ** (curve[0][1] / 20)
    for (low, low_db), (high, high_db) in zip(curve, curve[1:]):
        if low <= output_level < high:
            return 10 ** ((low_db + (high_db - low_db) * (output_level - low) / (high - low)) / 20)
    return 10 ** (curve[-1][1] / 20)


def charge_of_step(start, step, gain, a):
    pole = (1 + 1 / gain) / (1 + (1 + a) / gain)
    scale = 1 / (1 + (1 + a) / gain)
    return (step - (pole - 1) * start) / scale


def coefficients(figures, curves):
    """a1, b2 and c2 from the settling runs and the second array's capacitances."""
    share = (need(figures, "array2_ac", "sampling_p_ff") + need(figures, "array2_ac", "sampling_n_ff")) / 2
    ratio = share / (8 * need(figures, "array2_ac", "mean_unit_ff"))
    found = {}
    for stage, charge_per_unit, drawn in ((1, 2.0, 0.25), (2, 1.0, 1.0)):
        block = f"int{stage}_settle"
        start, step = need(figures, block, "start_v"), need(figures, block, "step_v")
        value = drawn
        for _ in range(5):
            a = value if stage == 1 else value * (1 + ratio)
            value = charge_of_step(start, step, gain_at(curves[stage], start + step), a) / charge_per_unit
        if not 0.8 * drawn < value < 1.2 * drawn:
            raise BenchError(f"{BLOCKS[block][0]} gives a coefficient of {value:.4f}, drawn {drawn:g}")
        found[stage] = value
    return found[1], found[2] * ratio, found[2]


def unit_ratios(figures, block):
    units = [(need(figures, block, f"unit_p{i}_ff") + need(figures, block, f"unit_n{i}_ff")) / 2 for i in range(8)]
    mean = sum(units) / 8
    return [unit / mean for unit in units]


def parameters(figures):
    lines = []
    curves = {}
    for m in range(8):
        lines.append(f"threshold_{m} {need(figures, 'quantizer', f'threshold_{m}_mv') / 1000:.7f}")
    for stage, block in ((1, "array_ac"), (2, "array2_ac")):
        lines += [f"unit{stage}_{i} {ratio:.7f}" for i, ratio in enumerate(unit_ratios(figures, block))]
    for stage in (1, 2):
        block = f"ota{stage}_dc"
        count = sum(1 for name in figures.get(block, {}) if re.fullmatch(r"level_\d+_v", name))
        if count < 2:
            raise BenchError(f"{BLOCKS[block][0]} printed fewer than two gain points")
        pairs = sorted((need(figures, block, f"level_{k}_v"), need(figures, block, f"gain_{k}_db")) for k in range(count))
        curves[stage] = pairs
        for k, (level, gain) in enumerate(pairs):
            lines += [f"level{stage}_{k} {level:.6f}", f"gain{stage}_db_{k} {gain:.4f}"]
        lines.append(f"swing{stage} {need(figures, block, 'swing_v'):.6f}")
        settle = f"int{stage}_settle"
        step = abs(need(figures, settle, "step_v"))
        slew = need(figures, settle, "slew_v_per_us") / 1000
        error = need(figures, settle, "error_pct") / 100
        lines.append(f"tau{stage}_ns {fitted_tau(step, slew, error):.5f}")
        lines.append(f"slew{stage}_v_per_ns {slew:.6f}")
    a1, b2, c2 = coefficients(figures, curves)
    lines += [f"a1 {a1:.6f}", f"b2 {b2:.6f}", f"c2 {c2:.6f}"]
    lines.append(f"settle_ns {SETTLE_NS}")
    lines.append(f"input_noise_v2 {need(figures, 'noise', 'input_noise_v2'):.6e}")
    return "\n".join(lines) + "\n"

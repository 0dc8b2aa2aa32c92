import math
import subprocess
from pathlib import Path

import pytest

from model import agree, blocks

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "robsig_model"

OVERLOAD_FS = 1.2
OVERLOAD_CYCLES = 200
RECOVERY_CYCLES = 32            # the startup row's bound
HOLD_CYCLES = 16


def typical_parameters():
    # Typed in from the model bench at tt, seed 1 (model/tt/params.txt), rounded
    lines = [f"threshold_{m} {(2 * m - 7) * 0.0625 * 0.987:.5f}" for m in range(8)]
    lines += [f"unit{stage}_{i} 1.0" for stage in (1, 2) for i in range(8)]
    for stage, peak_db, swing in ((1, 69.1, 1.0), (2, 66.0, 0.8)):
        for k, level in enumerate([-1.0, -0.5, 0.0, 0.5, 1.0]):
            drop = 4.0 * (level / 0.5) ** 2
            lines += [f"level{stage}_{k} {level}", f"gain{stage}_db_{k} {peak_db - drop:.2f}"]
        lines.append(f"swing{stage} {swing}")
    lines += ["a1 0.25", "b2 2.0", "c2 1.0"]
    lines += ["tau1_ns 6.5", "tau2_ns 5.5", "slew1_v_per_ns 0.09", "slew2_v_per_ns 0.15",
              "settle_ns 60", "input_noise_v2 3.0e-8"]
    return "\n".join(lines) + "\n"


def run_model(tmp_path, inputs, *extra):
    if not BINARY.exists():
        pytest.fail(f"{BINARY} is missing; run make model")
    (tmp_path / "params.txt").write_text(typical_parameters())
    (tmp_path / "input.txt").write_text("".join(f"{value}\n" for value in inputs))
    result = subprocess.run([str(BINARY), f"+params={tmp_path / 'params.txt'}", f"+out={tmp_path / 'out.txt'}",
                             f"+cycles={len(inputs)}", f"+input={tmp_path / 'input.txt'}", "+noise=0", *extra],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split() for line in (tmp_path / "out.txt").read_text().splitlines()]


# OVERLOAD AND RECOVERY
def test_recovers_from_overload(tmp_path):
    # Recovered means a run of HOLD_CYCLES codes within 4 +/- 1. An ideal loop at zero input
    # still throws an isolated burst now and then, because one code step moves v2 by two
    # threshold spacings, so a later code outside 4 +/- 1 is no failure to recover.
    start = 2 + OVERLOAD_CYCLES
    rows = run_model(tmp_path, [0.0] * 2 + [OVERLOAD_FS] * OVERLOAD_CYCLES + [0.0] * 200)
    codes = [int(row[0]) for row in rows]
    assert all(code == 8 for code in codes[start - 100:start]), "1.2 FS did not hold the code at 8"
    recovered = next(cycle - start for cycle in range(start, len(codes) - HOLD_CYCLES)
                     if all(abs(code - 4) <= 1 for code in codes[cycle:cycle + HOLD_CYCLES]))
    assert recovered <= RECOVERY_CYCLES, f"codes returned to 4 +/- 1 only {recovered} cycles after the overload"


def test_rejects_unknown_parameter(tmp_path):
    (tmp_path / "params.txt").write_text(typical_parameters() + "gain3_db_0 60\n")
    result = subprocess.run([str(BINARY), f"+params={tmp_path / 'params.txt'}", f"+out={tmp_path / 'out.txt'}",
                             "+cycles=10"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown parameter gain3_db_0" in result.stdout + result.stderr


def test_ideal_loop_keeps_the_mean(tmp_path):
    rows = run_model(tmp_path, [0.25] * 530)
    mean = sum((int(row[0]) - 4) / 4 for row in rows[18:530]) / 512
    assert mean == pytest.approx(0.25, abs=0.005)


# SETTLING FIT
def test_fitted_tau_gives_back_the_error():
    tau = blocks.fitted_tau(0.5, 0.1, 1e-4)
    assert blocks.settled_error(0.5, 0.1, tau, blocks.SETTLE_NS) == pytest.approx(1e-4, rel=1e-6)


def test_fitted_tau_linear_case():
    assert blocks.fitted_tau(0.1, 10.0, math.exp(-10)) == pytest.approx(6.0, rel=1e-6)


def test_fitted_tau_out_of_range():
    with pytest.raises(blocks.BenchError):
        blocks.fitted_tau(0.5, 0.001, 1e-4)


def test_missing_coefficient_fails(tmp_path):
    text = "".join(line + "\n" for line in typical_parameters().splitlines() if not line.startswith("c2 "))
    (tmp_path / "params.txt").write_text(text)
    result = subprocess.run([str(BINARY), f"+params={tmp_path / 'params.txt'}", f"+out={tmp_path / 'out.txt'}",
                             "+cycles=10"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "a1, b2 or c2 missing" in result.stdout + result.stderr


# LOOP COEFFICIENTS
def coefficient_figures(step1, start2, step2, sampling_ff=400.0, unit_ff=25.0):
    return {"int1_settle": {"start_v": 0.0, "step_v": step1},
            "int2_settle": {"start_v": start2, "step_v": step2},
            "array2_ac": {"sampling_p_ff": sampling_ff, "sampling_n_ff": sampling_ff, "mean_unit_ff": unit_ff}}


FLAT = {1: [(-1.0, 200.0), (1.0, 200.0)], 2: [(-1.0, 200.0), (1.0, 200.0)]}


def test_coefficients_of_an_ideal_circuit():
    a1, b2, c2 = blocks.coefficients(coefficient_figures(0.5, -0.5, 1.0), FLAT)
    assert (a1, b2, c2) == pytest.approx((0.25, 2.0, 1.0), rel=1e-6)


def test_coefficients_follow_a_larger_step():
    # Steps 3% over the drawn ones, as the slow corner gives, and a sampling capacitor 10% larger
    a1, b2, c2 = blocks.coefficients(coefficient_figures(0.515, -0.5, 1.03, sampling_ff=440.0), FLAT)
    assert a1 == pytest.approx(0.2575, rel=1e-6)
    assert c2 == pytest.approx(1.03, rel=1e-6)
    assert b2 == pytest.approx(1.03 * 2.2, rel=1e-6)


def test_coefficients_undo_the_finite_gain():
    # 60 dB: the step of an ideal c2 = 1 from -0.5 is the model's own pole and scale at a = 3
    gain, a = 1000.0, 3.0
    pole, scale = (1 + 1 / gain) / (1 + (1 + a) / gain), 1 / (1 + (1 + a) / gain)
    step = (pole - 1) * -0.5 + scale * 1.0
    curves = {1: FLAT[1], 2: [(-1.0, 60.0), (1.0, 60.0)]}
    _, _, c2 = blocks.coefficients(coefficient_figures(0.5, -0.5, step), curves)
    assert c2 == pytest.approx(1.0, rel=1e-4)


def test_coefficient_far_from_drawn_fails():
    with pytest.raises(blocks.BenchError, match="coefficient"):
        blocks.coefficients(coefficient_figures(0.5, -0.5, 1.5), FLAT)


# FIGURES
def test_figures_are_read():
    text = 'noise\nsndr_db = 75.5\n"gain_curve_db = 1 2"\nlevel_0_v   =  -5.0e-01\n'
    assert blocks.figures_in(text, "deck") == {"sndr_db": 75.5, "level_0_v": -0.5}


def test_nan_figure_fails():
    with pytest.raises(blocks.BenchError):
        blocks.figures_in("error_pct = nan\n", "deck")


# AGREEMENT
def cycles(codes, v2=None):
    return [{"code": code, "v2": (v2 or [0.0] * len(codes))[index], "v1": 0.0, "d": 0} for index, code in enumerate(codes)]


def test_cumulative_difference_both_orders():
    first = [4] * agree.SETTLE_CYCLES + [5, 5, 3, 4] + [4] * (agree.MEASURED_CYCLES - 4)
    second = [4] * (agree.SETTLE_CYCLES + agree.MEASURED_CYCLES)
    assert agree.max_cumulative_difference(cycles(first), cycles(second)) == 2
    assert agree.max_cumulative_difference(cycles(second), cycles(first)) == 2


def test_settling_cycles_are_not_counted():
    first = [8] * agree.SETTLE_CYCLES + [4] * agree.MEASURED_CYCLES
    second = [0] * agree.SETTLE_CYCLES + [4] * agree.MEASURED_CYCLES
    assert agree.max_cumulative_difference(cycles(first), cycles(second)) == 0


def test_disagreeing_decisions():
    thresholds = [(2 * m - 7) * 0.0625 for m in range(8)]
    count = agree.SETTLE_CYCLES + agree.MEASURED_CYCLES
    v2 = [0.0] * count
    codes = [4] * count
    v2[agree.SETTLE_CYCLES] = 0.07          # code 5 by the thresholds, 4 decided
    v2[agree.SETTLE_CYCLES + 1] = -0.07     # code 3 by the thresholds, 4 decided
    assert agree.disagreeing_decisions(thresholds, cycles(codes, v2)) == 2


def test_replay_error_in_lsb():
    count = agree.SETTLE_CYCLES + agree.MEASURED_CYCLES + 1
    transistors = [{"v1": 0.0, "v2": 0.0} for _ in range(count)]
    replayed = [{"v1_next": 0.0, "v2_next": 0.0} for _ in range(count)]
    replayed[agree.SETTLE_CYCLES + 3]["v1_next"] = 0.00625    # 0.1 LSB of v2 once doubled by int2
    replayed[agree.SETTLE_CYCLES + 5]["v2_next"] = -0.025     # 0.2 LSB
    v1, v2 = agree.replay_errors(replayed, transistors)
    assert v1 == pytest.approx(0.1)
    assert v2 == pytest.approx(0.2)


def test_short_replay_fails():
    short = [{"v1": 0.0, "v2": 0.0, "v1_next": 0.0, "v2_next": 0.0}] * (agree.SETTLE_CYCLES + 10)
    with pytest.raises(blocks.BenchError):
        agree.replay_errors(short, short)


# BLOCK RUNS
def test_missing_code_model_library_fails(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* no corner\n")
    netlist.write_text("* no cells\n")
    with pytest.raises(blocks.BenchError, match="Cannot open shared library|failed to load"):
        blocks.run_deck("missing", "tests/cases/missing_cosim.sp", None, tmp_path, header, netlist)


def test_deck_setting_is_set():
    deck = "title\nlet resolution = 0.002\nlet needs = resolution\n"
    assert "let resolution = 0.00025\n" in blocks.with_settings(deck, {"resolution": "0.00025"}, "deck")


def test_missing_deck_setting_fails():
    with pytest.raises(blocks.BenchError, match="0 lines"):
        blocks.with_settings("title\nlet cycles = 12\n", {"resolution": "0.00025"}, "deck")


def test_twice_given_deck_setting_fails():
    with pytest.raises(blocks.BenchError, match="2 lines"):
        blocks.with_settings("let resolution = 0.002\nlet resolution = 0.001\n", {"resolution": "0.00025"}, "deck")


def test_agree_quantizer_setting_stands_in_the_deck():
    deck = blocks.flattened(blocks.ROOT / blocks.BLOCKS["quantizer"][0])
    assert "let resolution = 0.00025" in blocks.with_settings(deck, agree.QUANTIZER_SETTINGS, "quantizer")


def test_settings_of_an_unknown_block_fail(tmp_path):
    with pytest.raises(blocks.BenchError, match="no block deck"):
        blocks.run_blocks(tmp_path, "header", "netlist", {"quantiser": {"resolution": "0.00025"}})

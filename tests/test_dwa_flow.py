import importlib.util
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"


def load(name):
    spec = importlib.util.spec_from_file_location(name, FLOW / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sta = load("dwa_sta")
violations = load("dwa_violations")

LIBERTY_HEADER = """library (test) {
  time_unit : "1ns" ;
  slew_derate_from_library : 1.0 ;
  slew_lower_threshold_pct_rise : 20.0 ;
  slew_upper_threshold_pct_rise : 80.0 ;
  slew_lower_threshold_pct_fall : 10.0 ;
  slew_upper_threshold_pct_fall : 90.0 ;
  cell ("inv") {
"""
SCALES = {"rise": 100 / 60, "fall": 100 / 80}


# STA LOG
def latch_report(borrow=None, slack=None):
    if borrow is not None:
        maximum, actual = borrow
        return ("   0.0000   -0.6725   clock reconvergence pessimism\n"
                f"  82.0000   81.5243   time borrowed from endpoint\n"
                "             0.0000   slack (MET)\n\n"
                "Time Borrowing Information\n"
                f"max time borrow                        {maximum:.4f}\n"
                f"actual time borrow                     {actual:.4f}\n")
    return f"            81.5243   data required time\n             {slack:.4f}   slack (MET)\n"


def path_report(start, delay):
    return ("  78.8000   78.8000   clock ph1d (fall edge)\n"
            f"   1.2000   {start:.4f} v input external delay\n"
            f"   0.8454   {start + 0.8:.4f} ^ _082_/Y (sky130_fd_sc_hd__mux2i_1)\n"
            f"   0.0002   {start + delay:.4f} v d[5]$_DLATCH_NN0_/D (sky130_fd_sc_hd__dlrtn_1)\n"
            f"            {start + delay:.4f}   data arrival time\n")


def d_report(borrowed, delay):
    return (f"  82.7228  {borrowed:.4f}   time given to startpoint\n"
            f"   0.0000  {borrowed:.4f} ^ u1/D (sky130_fd_sc_hd__dlrtn_1)\n"
            f"   0.8856  {borrowed + 0.8856:.4f} ^ u1/Q (sky130_fd_sc_hd__dlrtn_1)\n"
            f"  {delay - 0.8856:.4f}  {borrowed + delay:.4f} v d[0] (out)\n"
            f"           {borrowed + delay:.4f}   data arrival time\n")


def sta_log(port_slacks=None, latches=None, d_delays=None, slews=None, hold=0.5235, q_delay=1.5):
    port_slacks = port_slacks or [1.4] * 8
    latches = latches or [{"borrow": (84.6, 82.2)}] * 8
    d_delays = d_delays or [1.2] * 8
    slews = slews or [(0.5, 0.4)] * 8
    parts = ["@@ ends"]
    parts += [f"d[{bit}] {slack:.6f}" for bit, slack in enumerate(port_slacks)]
    parts += ["pointer[0]$_DFF_PN0_/D 72.440399", "pointer[0]$_DFF_PN0_/RESET_B INF"]
    parts += ["@@ hold", f"worst slack min {hold:.4f}"]
    for index, latch in enumerate(latches):
        parts += [f"@@ latch{index}", latch_report(**latch)]
    parts += ["@@ q", path_report(80.0, q_delay)]
    for bit, delay in enumerate(d_delays):
        parts += [f"@@ d{bit}", d_report(237.7228, delay)]
    parts += ["@@ slew"] + [f"d[{bit}] {rise:.4f} {fall:.4f}" for bit, (rise, fall) in enumerate(slews)]
    return "\n".join(parts) + "\n"


def test_slew_scale_from_thresholds():
    scales = sta.slew_scale(LIBERTY_HEADER)
    assert scales["rise"] == pytest.approx(1 / 0.6)
    assert scales["fall"] == pytest.approx(1 / 0.8)


def test_slew_scale_refuses_bad_headers():
    with pytest.raises(sta.StaError):
        sta.slew_scale(LIBERTY_HEADER.replace('"1ns"', '"1ps"'))
    with pytest.raises(sta.StaError):
        sta.slew_scale(LIBERTY_HEADER.replace("upper_threshold_pct_rise : 80.0", "upper_threshold_pct_rise : 10.0"))
    with pytest.raises(sta.StaError):
        sta.slew_scale(LIBERTY_HEADER.replace("slew_derate_from_library : 1.0 ;", ""))


def test_ports_must_not_be_buffered():
    sta.check_ports("sky130_fd_sc_hd__inv_1 _1_ (.A(x), .Y(d[2]));")
    with pytest.raises(sta.StaError):
        sta.check_ports("sky130_fd_sc_hd__buf_2 _1_ (.A(x), .X(d[2]));")
    with pytest.raises(sta.StaError):
        sta.check_ports("sky130_fd_sc_hd__clkbuf_1 _1_ (.A(q[0]), .X(y));")
    with pytest.raises(sta.StaError):
        sta.check_ports("  assign d[3] = n5;")


def test_known_figures():
    result = sta.figures(sta_log(), SCALES)
    assert result["setup"] == pytest.approx(1.4)
    assert result["hold"] == pytest.approx(0.5235)
    assert result["q"] == pytest.approx(1.5)
    assert result["d"] == pytest.approx(1.2)
    assert result["edge"] == pytest.approx(0.5 / 0.6)


def test_worst_port_and_latch_in_both_orders():
    for order in (slice(None), slice(None, None, -1)):
        slacks = [1.4, 0.9, 1.6, 1.3, 1.2, 1.5, 1.1, 1.7][order]
        d_delays = [1.2, 1.9, 1.1, 1.3, 1.0, 1.2, 1.4, 1.2][order]
        slews = [(0.5, 0.4), (0.6, 0.9), (0.5, 0.4), (0.6, 0.5), (0.5, 0.4), (0.5, 0.4), (0.5, 0.4), (0.5, 0.4)][order]
        result = sta.figures(sta_log(port_slacks=slacks, d_delays=d_delays, slews=slews), SCALES)
        assert result["setup"] == pytest.approx(0.9)
        assert result["d"] == pytest.approx(1.9)
        assert result["edge"] == pytest.approx(0.9 / 0.8)

        latches = ([{"borrow": (84.6, 84.0)}] + [{"borrow": (84.6, 82.2)}] * 6 + [{"slack": 5.0}])[order]
        result = sta.figures(sta_log(latches=latches), SCALES)
        assert result["setup"] == pytest.approx(0.6)


def test_latch_past_its_borrow_limit_is_negative():
    latches = [{"borrow": (84.6, 82.2)}] * 7 + [{"borrow": (84.6, 85.1)}]
    assert sta.figures(sta_log(latches=latches), SCALES)["setup"] == pytest.approx(-0.5)


def test_garbled_or_missing_reports_fail():
    log = sta_log()
    for damaged in (log.replace("@@ latch3\n", ""),
                    log.replace("d[4] 1.400000", "d[4] 1.4x"),
                    log.replace("worst slack min", "worst hold"),
                    log.replace("d[6] 0.5000 0.4000\n", ""),
                    log.replace("input external delay", "input delay")):
        with pytest.raises(sta.StaError):
            sta.figures(damaged, SCALES)


def corner(q, d, edge):
    return {"setup": 1.0, "hold": 0.5, "q": q, "d": d, "edge": edge}


def params(text):
    line = text.splitlines()[-1]
    return dict(item.split("=") for item in line.split()[1:])


def test_delays_take_the_larger_slow_corner_in_both_orders():
    for cold, hot in ((corner(1.5, 1.0, 0.9), corner(1.2, 1.3, 0.7)),
                      (corner(1.2, 1.3, 0.7), corner(1.5, 1.0, 0.9))):
        results = {"ss_n40C_1v60": cold, "ss_100C_1v60": hot, "ff_n40C_1v95": corner(9.0, 9.0, 9.0)}
        text = sta.delays_file(results)
        assert params(text) == {"dwa_q_delay": "1.500n", "dwa_d_delay": "1.300n", "dwa_d_edge": "0.900n"}
        assert text.startswith("* Generated by flow/dwa_flow.sh")


def test_ramp_must_fit_in_the_latch_delay():
    results = {"ss_n40C_1v60": corner(1.5, 0.4, 0.9), "ss_100C_1v60": corner(1.2, 0.3, 0.7),
               "ff_n40C_1v95": corner(0.4, 0.3, 0.3)}
    with pytest.raises(sta.StaError):
        sta.delays_file(results)


# VIOLATION COUNTS
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
[INFO ANT-0002] Found 1 net violations.
"""
KLAYOUT_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <items>
  <item><category>'m1.1'</category><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>'m1.1'</category><values><value>box: (2,0;3,1)</value></values></item>
 </items>
</report-database>
"""


def test_known_counts():
    assert violations.route_violations(ROUTE_LOG) == 3
    assert violations.antenna_violations(ROUTE_LOG) == 1
    assert violations.klayout_violations(KLAYOUT_REPORT) == 2
    assert violations.klayout_violations(KLAYOUT_REPORT.replace("<item>", "<!--").replace("</item>", "-->")) == 0
    assert violations.magic_violations("Loading DRC CIF style.\nmagic drc errors 4\n") == 4


def test_missing_or_garbled_counts_fail():
    with pytest.raises(violations.ReportError):
        violations.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(violations.ReportError):
        violations.antenna_violations("Number of violations = 0.\n")
    with pytest.raises(violations.ReportError):
        violations.klayout_violations(KLAYOUT_REPORT[:200])
    with pytest.raises(violations.ReportError):
        violations.klayout_violations("<report-database></report-database>")
    with pytest.raises(violations.ReportError):
        violations.magic_violations("magic drc errors \n")
    with pytest.raises(violations.ReportError):
        violations.magic_violations("magic drc errors 0\nmagic drc errors 0\n")

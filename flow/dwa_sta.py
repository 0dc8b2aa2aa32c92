#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_CORNERS = ["ss_n40C_1v60", "ss_100C_1v60"]
FAST_CORNERS = ["ff_n40C_1v95"]
SDC = ROOT / "flow" / "dwa.sdc"
NUMBER = r"-?\d+\.\d+"


class StaError(Exception):
    pass


def liberty(corner):
    return LIBRARY / f"sky130_fd_sc_hd__{corner}.lib"


def slew_scale(header, name="Liberty"):
    """Factors from the Liberty slew to the 0 to 100% ramp, for rise and fall."""
    # A slew times the slew derate spans the lower to upper slew threshold, so a linear
    # ramp of the same slope takes slew x derate x 100 / (upper - lower) from 0 to 100%,
    # which is slew / 0.6 for the 20 and 80% thresholds and derate 1 of sky130_fd_sc_hd.
    header = header.split("cell (", 1)[0]

    def attribute(key):
        match = re.search(rf"^\s*{key}\s*:\s*([-\d.]+)\s*;", header, re.M)
        if not match:
            raise StaError(f"{name} has no {key}")
        return float(match.group(1))

    if not re.search(r'^\s*time_unit\s*:\s*"1ns"\s*;', header, re.M):
        raise StaError(f"{name} does not count time in ns")
    derate = attribute("slew_derate_from_library")
    scales = {}
    for direction in ("rise", "fall"):
        lower = attribute(f"slew_lower_threshold_pct_{direction}")
        upper = attribute(f"slew_upper_threshold_pct_{direction}")
        if not 0 <= lower < upper <= 100:
            raise StaError(f"{name}: slew thresholds {lower} and {upper} % for {direction}")
        scales[direction] = derate * 100 / (upper - lower)
    return scales


def check_ports(text, name="netlist"):
    # The driver load is timed on the latch and output gates themselves, so a buffer
    # or a bare assign on a port would put the figures off the design that is built.
    if re.search(r"^\s*assign\s+[dq]\b", text, re.M):
        raise StaError(f"{name}: a port is assigned, not driven by a gate")
    for cell, pins in re.findall(r"(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", text, re.S):
        if re.search(r"__(buf|clkbuf|dlygate|dlymetal)", cell) and re.search(r"\(\s*[dq]\s*\[", pins):
            raise StaError(f"{name}: {cell} buffers a port")


def time_at(report, label):
    for line in report.splitlines():
        if label in line:
            numbers = re.findall(NUMBER, line)
            if numbers:
                return float(numbers[-1])
    raise StaError(f"no '{label}' in the report")


def sections(log):
    found = dict(re.findall(r"^@@ (\w+)\n(.*?)(?=^@@ |\Z)", log, re.S | re.M))
    expected = ["ends", "hold", "q", "slew"] + [f"{name}{bit}" for name in ("d", "latch") for bit in range(8)]
    missing = [name for name in expected if name not in found]
    if missing:
        raise StaError(f"report sections missing: {', '.join(missing)}")
    return found


def worst_slack(report):
    match = re.fullmatch(rf"\s*worst slack (?:min |max )?({NUMBER})\s*", report)
    if not match:
        raise StaError(f"unread worst slack: {report.strip()[:80]!r}")
    return float(match.group(1))


def end_slacks(report):
    """Setup slacks of the d ports and the flip-flop inputs."""
    slacks = {}
    for line in report.strip().splitlines():
        match = re.fullmatch(rf"(\S+) ({NUMBER}|INF)", line.strip())
        if not match:
            raise StaError(f"unread slack line: {line!r}")
        slacks[match.group(1)] = float(match.group(2))
    if not all(f"d[{bit}]" in slacks for bit in range(8)):
        raise StaError("slacks of d[7:0] not all in the report")
    return list(slacks.values())


def latch_margin(report):
    # A latch that borrows shows zero slack whatever it has left, so the margin is the
    # borrow it could still take, and the path it passes on is judged at its own end.
    if "actual time borrow" in report:
        return time_at(report, "max time borrow") - time_at(report, "actual time borrow")
    return time_at(report, "slack (")


def figures(log, scales):
    """Setup and hold slack, q to latch D, latch D to d, and the d ramp of one corner."""
    parts = sections(log)
    setup = min(end_slacks(parts["ends"]) + [latch_margin(parts[f"latch{bit}"]) for bit in range(8)])
    hold = worst_slack(parts["hold"])

    # q to latch D, from the input port time
    q_delay = time_at(parts["q"], "data arrival time") - time_at(parts["q"], "input external delay")

    # latch D to the port, along the borrowed path each latch starts
    d_delay = max(time_at(parts[f"d{bit}"], "data arrival time") - time_at(parts[f"d{bit}"], "/D (sky130")
                  for bit in range(8))

    # output ramp at the SDC load, the slower direction of the slowest port
    slews = re.findall(rf"^d\[(\d)\] ({NUMBER}) ({NUMBER})$", parts["slew"], re.M)
    if sorted(int(bit) for bit, _, _ in slews) != list(range(8)):
        raise StaError("slews of d[7:0] not all in the report")
    edge = max(max(float(rise) * scales["rise"], float(fall) * scales["fall"]) for _, rise, fall in slews)

    if min(q_delay, d_delay, edge) <= 0:
        raise StaError(f"a path delay is not positive: {q_delay}, {d_delay}, {edge}")
    return {"setup": setup, "hold": hold, "q": q_delay, "d": d_delay, "edge": edge}


def script(corner, netlist, spef):
    lines = [
        f"read_liberty {liberty(corner)}",
        f"read_verilog {netlist}",
        "link_design dwa",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {spef}",
        "puts \"@@ ends\"",
        "foreach pin [concat [get_ports {d[*]}] [all_registers -edge_triggered -data_pins]] {",
        "  puts \"[get_full_name $pin] [get_property $pin slack_max]\"",
        "}",
        "puts \"@@ hold\"",
        "report_worst_slack -min -digits 4",
        "puts \"@@ q\"",
        "report_checks -from [get_ports {q[*]}] -to [all_registers -level_sensitive -data_pins]"
        " -path_delay max -digits 4",
    ]
    lines += ["set latch 0",
              "foreach pin [all_registers -level_sensitive -data_pins] {",
              "  if {![string match */D [get_full_name $pin]]} continue",
              "  puts \"@@ latch$latch\"",
              "  report_checks -to $pin -path_delay max -digits 4",
              "  incr latch",
              "}"]
    for bit in range(8):
        lines += [f"puts \"@@ d{bit}\"",
                  f"report_checks -to [get_ports {{d[{bit}]}}] -path_delay max -digits 4"]
    lines += ["puts \"@@ slew\"",
              "foreach port [get_ports {d[*]}] {",
              "  puts \"[get_full_name $port] [get_property $port slew_max_rise]"
              " [get_property $port slew_max_fall]\"",
              "}"]
    return "\n".join(lines) + "\n"


def analyse(corner, netlist, spef, work):
    tcl = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    tcl.write_text(script(corner, netlist, spef))
    with open(log, "w") as stream:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl.name],
                                stdout=stream, stderr=subprocess.STDOUT, cwd=work)
    if result.returncode != 0:
        raise StaError(f"sta failed at {corner}, see {log}")
    text = log.read_text()
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise StaError(f"sta reported an error at {corner}, see {log}")
    return figures(text, slew_scale(liberty(corner).read_text(), liberty(corner).name))


def delays_file(results):
    """The parameter file of spice/dwa.spice, from the larger of the slow corners."""
    worst = {key: max(SLOW_CORNERS, key=lambda corner: results[corner][key]) for key in ("q", "d", "edge")}
    q_delay = results[worst["q"]]["q"]
    d_delay = results[worst["d"]]["d"]
    edge = results[worst["edge"]]["edge"]

    # The bridge fires half a ramp early, so that must fit in the latch delay
    if edge / 2 >= d_delay:
        raise StaError(f"half the d ramp ({edge / 2:.3f} ns) is not inside the latch delay ({d_delay:.3f} ns)")

    return (
        "* Generated by flow/dwa_flow.sh, do not edit.\n"
        "* OpenSTA on the routed design of rtl/dwa.sv (ORFS, sky130_fd_sc_hd, OpenRCX parasitics,\n"
        f"* propagated clocks, no port buffers), 1.05 late derate, at {' and '.join(SLOW_CORNERS)},\n"
        f"* the larger kept. dwa_q_delay (q to latch D) from {worst['q']}, dwa_d_delay (latch D to d)\n"
        f"* from {worst['d']}. dwa_d_edge (0 to 100% ramp of d at the SDC load) from {worst['edge']},\n"
        "* the slowest port and direction, its slew scaled by the Liberty slew derate over the slew\n"
        "* threshold span.\n"
        f".param dwa_q_delay={q_delay:.3f}n dwa_d_delay={d_delay:.3f}n dwa_d_edge={edge:.3f}n\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", type=Path, help="ORFS results folder with 6_final.v and 6_final.spef")
    parser.add_argument("out", type=Path, help="folder for the STA runs and dwa_delays.spice")
    arguments = parser.parse_args()

    netlist = arguments.results / "6_final.v"
    spef = arguments.results / "6_final.spef"
    work = arguments.out / "sta"
    work.mkdir(parents=True, exist_ok=True)
    try:
        check_ports(netlist.read_text(), str(netlist))
        spef.stat()
        results = {corner: analyse(corner, netlist.resolve(), spef.resolve(), work)
                   for corner in SLOW_CORNERS + FAST_CORNERS}
        text = delays_file(results)
    except (StaError, OSError) as error:
        sys.exit(f"dwa_sta: {error}")

    for corner, result in results.items():
        print(f"{corner}: setup slack {result['setup']:.3f} ns, hold slack {result['hold']:.3f} ns,"
              f" q to latch {result['q']:.3f} ns, latch to d {result['d']:.3f} ns, d ramp {result['edge']:.3f} ns")
    (arguments.out / "dwa_delays.spice").write_text(text)
    print(f"setup_slack_ns = {min(result['setup'] for result in results.values()):.4f}")
    print(f"hold_slack_ns = {min(result['hold'] for result in results.values()):.4f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Write spice/dwa_delays.spice from Yosys and OpenSTA runs on rtl/dwa.sv."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "dwa" / "sta"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ["ss_n40C_1v60", "ss_100C_1v60"]
DERATE = 1.05
DONT_USE = ["*lpflow*", "*probe*"]


def liberty(corner):
    return LIBRARY / f"sky130_fd_sc_hd__{corner}.lib"


def slew_scale(path):
    """Factors from the Liberty slew to the 0 to 100% ramp, for rise and fall."""
    # A slew times the slew derate spans the lower to upper slew threshold, so a linear
    # ramp of the same slope takes slew x derate x 100 / (upper - lower) from 0 to 100%,
    # which is slew / 0.6 for the 20 and 80% thresholds and derate 1 of sky130_fd_sc_hd.
    header = path.read_text().split("cell (", 1)[0]

    def attribute(name):
        match = re.search(rf"^\s*{name}\s*:\s*([-\d.]+)\s*;", header, re.M)
        if not match:
            raise ValueError(f"{path.name} has no {name}")
        return float(match.group(1))

    if not re.search(r'^\s*time_unit\s*:\s*"1ns"\s*;', header, re.M):
        raise ValueError(f"{path.name} does not count time in ns")
    derate = attribute("slew_derate_from_library")
    scales = {}
    for direction in ("rise", "fall"):
        lower = attribute(f"slew_lower_threshold_pct_{direction}")
        upper = attribute(f"slew_upper_threshold_pct_{direction}")
        if not 0 <= lower < upper <= 100:
            raise ValueError(f"{path.name}: slew thresholds {lower} and {upper} % for {direction}")
        scales[direction] = derate * 100 / (upper - lower)
    return scales


def run(command, log):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                cwd=WORK, env={**os.environ, "TMPDIR": "/tmp"})
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed, see {log}")
    return Path(log).read_text()


def synthesise():
    # read_slang folds the latch reset into the gate and data logic, so the native
    # frontend is used to keep rst_n on the latch reset pin.
    dont_use = " ".join(f"-dont_use {name}" for name in DONT_USE)
    lib = liberty(CORNERS[0])
    script = WORK / "synth.ys"
    script.write_text(
        f"read_liberty -lib {lib}\n"
        f"read_verilog -sv {ROOT / 'rtl/dwa.sv'}\n"
        "synth -top dwa -flatten\n"
        f"dfflibmap -liberty {lib} {dont_use}\n"
        f"abc -liberty {lib} {dont_use}\n"
        "opt_clean -purge\n"
        f"stat -liberty {lib}\n"
        "check -assert -mapped\n"
        "write_verilog -noattr dwa_netlist.v\n")
    run(["yosys", "-s", str(script)], WORK / "synth.log")
    netlist = WORK / "dwa_netlist.v"
    check_ports(netlist)
    return netlist


def check_ports(netlist):
    # The driver load is timed on the latch and output gates themselves, so a buffer
    # or a bare assign on a port would put the figures off the routed design.
    text = netlist.read_text()
    if re.search(r"^\s*assign\s+[dq]\b", text, re.M):
        sys.exit(f"{netlist}: a port is assigned, not driven by a gate")
    for cell, pins in re.findall(r"(sky130_fd_sc_hd__\w+)\s+\S+\s*\((.*?)\);", text, re.S):
        if re.search(r"__(buf|clkbuf|dlygate|dlymetal)", cell) and re.search(r"\(\s*[dq]\s*\[", pins):
            sys.exit(f"{netlist}: {cell} buffers a port")


def time_at(report, label):
    for line in report.splitlines():
        if label in line:
            numbers = re.findall(r"-?\d+\.\d+", line)
            if numbers:
                return float(numbers[-1])
    raise ValueError(f"no '{label}' in report")


def analyse(corner, netlist):
    script = WORK / f"sta_{corner}.tcl"
    lines = [
        f"read_liberty {liberty(corner)}",
        f"read_verilog {netlist}",
        "link_design dwa",
        f"read_sdc {ROOT / 'flow/dwa.sdc'}",
        f"set_timing_derate -late {DERATE}",
        f"set_timing_derate -early {2 - DERATE}",
        "puts \"@@ q\"",
        "report_checks -from [get_ports {q[*]}] -to [all_registers -level_sensitive -data_pins]"
        " -path_delay max -digits 4",
    ]
    for bit in range(8):
        lines += [f"puts \"@@ d{bit}\"",
                  f"report_checks -to [get_ports {{d[{bit}]}}] -path_delay max -digits 4"]
    lines += ["puts \"@@ slew\"",
              "foreach port [get_ports {d[*]}] {",
              "  puts \"[get_full_name $port] [get_property $port slew_max_rise]"
              " [get_property $port slew_max_fall]\"",
              "}"]
    script.write_text("\n".join(lines) + "\n")
    log = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], WORK / f"sta_{corner}.log")
    sections = dict(re.findall(r"^@@ (\w+)\n(.*?)(?=^@@ |\Z)", log, re.S | re.M))

    # q to latch D, from the input port time
    q_report = sections["q"]
    q_delay = time_at(q_report, "data arrival time") - time_at(q_report, "input external delay")

    # latch D to the port, along the borrowed path each latch starts
    d_delay = 0.0
    for bit in range(8):
        report = sections[f"d{bit}"]
        d_delay = max(d_delay, time_at(report, "data arrival time") - time_at(report, "/D (sky130"))

    # output ramp at the SDC load, the slower direction of the slowest port
    scales = slew_scale(liberty(corner))
    slews = re.findall(r"^d\[(\d)\] (\d+\.\d+) (\d+\.\d+)$", sections["slew"], re.M)
    if sorted(int(bit) for bit, _, _ in slews) != list(range(8)):
        raise ValueError(f"slews of d[7:0] not all in the {corner} report")
    edge = max(max(float(rise) * scales["rise"], float(fall) * scales["fall"]) for _, rise, fall in slews)
    return q_delay, d_delay, edge


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    netlist = synthesise()
    results = {corner: analyse(corner, netlist) for corner in CORNERS}
    q_corner = max(CORNERS, key=lambda corner: results[corner][0])
    d_corner = max(CORNERS, key=lambda corner: results[corner][1])
    edge_corner = max(CORNERS, key=lambda corner: results[corner][2])
    q_delay = results[q_corner][0]
    d_delay = results[d_corner][1]
    edge = results[edge_corner][2]
    for corner, (q, d, ramp) in results.items():
        print(f"{corner}: q to latch {q:.3f} ns, latch to d {d:.3f} ns, d ramp {ramp:.3f} ns")

    # The bridge fires half a ramp early, so that must fit in the latch delay
    if edge / 2 >= d_delay:
        sys.exit(f"half the d ramp ({edge / 2:.3f} ns) is not inside the latch delay ({d_delay:.3f} ns)")

    text = (
        "* Generated by flow/dwa_delays.py, do not edit.\n"
        "* Estimates from the Yosys netlist of rtl/dwa.sv on sky130_fd_sc_hd before place and route,\n"
        f"* OpenSTA with {DERATE:.2f} late derate at {' and '.join(CORNERS)}, the larger kept.\n"
        f"* dwa_q_delay (q to latch D) from {q_corner}, dwa_d_delay (latch D to d) from {d_corner}.\n"
        f"* dwa_d_edge (0 to 100% ramp of d at the SDC load) from {edge_corner}, the slowest port and\n"
        "* direction, its slew scaled by the Liberty slew derate over the slew threshold span.\n"
        f".param dwa_q_delay={q_delay:.3f}n dwa_d_delay={d_delay:.3f}n dwa_d_edge={edge:.3f}n\n")
    (ROOT / "spice" / "dwa_delays.spice").write_text(text)


if __name__ == "__main__":
    main()

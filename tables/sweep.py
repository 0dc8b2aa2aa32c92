#!/usr/bin/env python3
"""Build the gm/ID and inverter delay tables of tables/ from ngspice runs of the kit models."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

CORNERS = {"tt": (27, 1.8), "ss": (-40, 1.62), "ff": (85, 1.98)}
DEVICES = {
    "nfet_01v8": (1, (0.15, 0.5, 1, 2)),
    "nfet_01v8_lvt": (1, (0.15, 0.5, 1, 2)),
    "pfet_01v8": (-1, (0.15, 0.5, 1, 2)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1, 2)),
}
WIDTH = 5.0
STEP = 0.05
QUANTITIES = ("id", "gm", "gds", "cgg")
STAGES = 6


def junctions(width):
    return f"as={width * 0.29:.4g} ad={width * 0.29:.4g} ps={2 * (width + 0.29):.4g} pd={2 * (width + 0.29):.4g}"


def instance(device, length):
    return f"m{device}_{str(length).replace('.', 'p')}"


def deck(corner, temp, vdd):
    lines = [f"gm/ID and delay sweep, {corner}", f".lib {LIBRARY} {corner}", f".temp {temp}", ""]

    # DC DEVICES
    # Every device sits at |vds| = vdd/2 with its source and bulk on the rail.
    lines += ["Vgn gn 0 0", f"Vdn dn 0 {vdd / 2}", f"Vsp sp 0 {vdd}", "Egp gp sp gn 0 -1", f"Vdp dp 0 {vdd / 2}"]
    saves = []
    for device, (polarity, lengths) in DEVICES.items():
        for length in lengths:
            name = instance(device, length)
            pins = "dn gn 0 0" if polarity > 0 else "dp gp sp sp"
            lines.append(f"X{name} {pins} sky130_fd_pr__{device} w={WIDTH} l={length} {junctions(WIDTH)}")
            saves += [f"@m.x{name}.msky130_fd_pr__{device}[{quantity}]" for quantity in QUANTITIES]

    # FO4 INVERTER CHAIN
    lines += [f"Vdd vdd 0 {vdd}", f"Vin in0 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)"]
    for flavour, suffix in (("std", ""), ("lvt", "_lvt")):
        for stage in range(STAGES):
            source = "in0" if stage == 0 else f"{flavour}{stage}"
            sink = f"{flavour}{stage + 1}"
            lines.append(f"Xn{flavour}{stage} {sink} {source} 0 0 sky130_fd_pr__nfet_01v8{suffix} w=0.65 l=0.15 {junctions(0.65)}")
            lines.append(f"Xp{flavour}{stage} {sink} {source} vdd vdd sky130_fd_pr__pfet_01v8{suffix} w=1.3 l={0.35 if suffix else 0.15} "
                         f"{junctions(1.3)}")
            # Three more loads on every stage make each one drive four copies of itself
            for copy in range(3):
                lines.append(f"Xln{flavour}{stage}_{copy} dummy{flavour}{stage}_{copy} {sink} 0 0 sky130_fd_pr__nfet_01v8{suffix} "
                             f"w=0.65 l=0.15 {junctions(0.65)}")
                lines.append(f"Xlp{flavour}{stage}_{copy} dummy{flavour}{stage}_{copy} {sink} vdd vdd sky130_fd_pr__pfet_01v8{suffix} "
                             f"w=1.3 l={0.35 if suffix else 0.15} {junctions(1.3)}")

    half = vdd / 2
    measures = []
    for flavour in ("std", "lvt"):
        measures += [
            f"meas tran {flavour}_fall trig v({flavour}3) val={half} rise=1 targ v({flavour}4) val={half} fall=1",
            f"meas tran {flavour}_rise trig v({flavour}3) val={half} fall=1 targ v({flavour}4) val={half} rise=1",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc Vgn 0 {vdd + 1e-6} {STEP}",
        "wrdata dc.txt " + " ".join(saves),
        "save v(std3) v(std4) v(lvt3) v(lvt4)",
        "tran 2p 10n",
        *measures,
        "echo delay std_fall $&std_fall std_rise $&std_rise lvt_fall $&lvt_fall lvt_rise $&lvt_rise > delay.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, folder):
    temp, vdd = CORNERS[corner]
    work = Path(folder, corner)
    work.mkdir()
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (work / "sweep.sp").write_text(deck(corner, temp, vdd))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    if result.returncode or not (work / "delay.txt").exists() or "failed" in result.stdout:
        sys.exit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return work


def tables(corner, work):
    temp, vdd = CORNERS[corner]
    data = np.loadtxt(work / "dc.txt")
    vgs = data[:, 0]
    column = 1
    for device, (polarity, lengths) in DEVICES.items():
        rows = []
        for length in lengths:
            values = {}
            for quantity in QUANTITIES:
                values[quantity] = np.abs(data[:, column])
                column += 2
            keep = values["id"] / WIDTH > 1e-9
            for index in np.flatnonzero(keep & (vgs > 0)):
                drain, gm, gds, cgg = (values[quantity][index] for quantity in QUANTITIES)
                rows.append(f"{length:g},{vgs[index]:.2f},{drain / WIDTH * 1e6:.4g},{gm / drain:.4g},{gm / gds:.4g},"
                            f"{gm / (2 * np.pi * cgg) / 1e9:.4g}")
        header = (f"# generated by tables/sweep.py: sky130_fd_pr__{device}, {corner}, {temp} C, vdd {vdd} V, |vds| = vdd/2, "
                  f"w = {WIDTH:g} um, vgs and id_per_w as magnitudes\n")
        text = header + "l_um,vgs,id_per_w_ua_um,gm_id,gm_gds,ft_ghz\n" + "\n".join(rows) + "\n"
        (HERE / f"gmid_{device}_{corner}.csv").write_text(text)

    words = (work / "delay.txt").read_text().split()
    delays = dict(zip(words[1::2], map(float, words[2::2])))
    rows = []
    for flavour in ("std", "lvt"):
        fall, rise = delays[f"{flavour}_fall"] * 1e12, delays[f"{flavour}_rise"] * 1e12
        rows.append(f"{flavour},{fall:.1f},{rise:.1f},{(fall + rise) / 2:.1f}")
    header = (f"# generated by tables/sweep.py: FO4 inverter (nfet w 0.65, pfet w 1.3), {corner}, {temp} C, vdd {vdd} V, "
              f"lvt pfet at l 0.35\n")
    (HERE / f"delay_{corner}.csv").write_text(header + "devices,tphl_ps,tplh_ps,tp_ps\n" + "\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    arguments = parser.parse_args()
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(arguments.jobs) as pool:
        works = dict(zip(arguments.corners, pool.map(lambda corner: run(corner, folder), arguments.corners)))
        for corner, work in works.items():
            tables(corner, work)


if __name__ == "__main__":
    main()

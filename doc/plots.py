"""Draws the datasheet plots from a model bench run folder: python3 doc/plots.py RUN_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench, blocks  # noqa: E402

CLOCK_HZ = 6.4e6
NOTE = "Drawn by doc/plots.py from a model bench run"


def spectrum(path):
    lines = path.read_text().splitlines()[1:]
    bins, levels = zip(*((int(b), float(v)) for b, v in (line.split() for line in lines)))
    return [b * CLOCK_HZ / bench.POINTS for b in bins], levels


def save(figure, name):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.01, NOTE, ha="right", va="bottom", fontsize=6, color="grey")
    figure.savefig(ROOT / "doc" / name, dpi=90, metadata={"Software": NOTE})
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/plots.py RUN_FOLDER", file=sys.stderr)
        return 2
    run = Path(argv[1])

    # SPECTRUM, DWA ON AND OFF
    figure, axes = plt.subplots(figsize=(7, 3.6))
    for name, label in (("nodwa_1pct", "DWA off"), ("dwa_1pct", "DWA on")):
        frequency, level = spectrum(run / f"{name}_spectrum.txt")
        axes.semilogx(frequency[1:], level[1:], linewidth=0.6, label=label)
    axes.axvline(100e3, color="black", linewidth=0.6, linestyle=":")
    axes.set(xlabel="frequency (Hz)", ylabel="dBFS", ylim=(-160, 5), xlim=(100, CLOCK_HZ / 2),
             title="Model, -3 dBFS at 10.4 kHz, 1 % unit mismatch, 65,536 points, Hann")
    axes.legend(loc="lower right")
    axes.grid(True, linewidth=0.3)
    save(figure, "model_spectrum.png")

    # SNDR AGAINST INPUT LEVEL
    points = [tuple(map(float, line.split())) for line in (run / "sweep.txt").read_text().splitlines()]
    figures = blocks.figures_in((run / "command.log").read_text(), "model bench")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3)
    axes.axvline(figures["max_stable_dbfs"], color="red", linewidth=0.8, linestyle="--",
                 label=f"maximum stable amplitude, {figures['max_stable_dbfs']:g} dBFS")
    axes.axhline(72, color="grey", linewidth=0.6, linestyle=":")
    axes.set(xlabel="input level (dBFS)", ylabel="SNDR (dB)", title="Model, DWA on, 100 kHz band")
    axes.legend(loc="upper left")
    axes.grid(True, linewidth=0.3)
    save(figure, "model_sndr_level.png")

    # OTA1 GAIN AGAINST OUTPUT LEVEL
    gain = blocks.figures_in((run / "ota1_dc" / "run.log").read_text(), "ota1 sweep")
    count = sum(1 for name in gain if name.startswith("level_"))
    curve = sorted((gain[f"level_{k}_v"], gain[f"gain_{k}_db"]) for k in range(count))
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot([c[0] for c in curve], [c[1] for c in curve], marker="o", markersize=3)
    axes.set(xlabel="differential output (V)", ylabel="DC gain (dB)", title="OTA1 with its integrator load, extracted")
    axes.grid(True, linewidth=0.3)
    save(figure, "ota1_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

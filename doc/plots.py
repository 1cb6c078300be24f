"""Datasheet curves, drawn from the runs that the make targets leave in build/."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_transient  # noqa: E402

DOC = ROOT / "doc"
CORNERS = ["typ", "slow", "fast"]
COLOURS = {"typ": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def need(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run the target that makes it first")
    return path


def columns(path):
    try:
        time, (signal,) = read_transient(path, 1)
    except MeasureError as error:
        sys.exit(f"plots: {error}; run the target that makes it first")
    return time, signal


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=90)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name)
    plt.close(fig)


def records():
    with open(need(ROOT / "build/model/records.csv")) as table:
        return list(csv.DictReader(table))


def phase_margin(rows):
    fig, axes = figure()
    for corner in CORNERS:
        for variant, style in (("adaptive_1e-10", "-"), ("fixed_1e-10", "--")):
            points = [(float(r["x"]), float(r["y"])) for r in rows
                      if r["corner"] == corner and r["kind"] == "margin" and r["variant"] == variant and float(r["x"]) > 0]
            axes.semilogx([p[0] * 1e3 for p in points], [p[1] for p in points], style, color=COLOURS[corner],
                          label=f"{corner}, {'adaptive' if variant.startswith('adaptive') else 'fixed 1.06 kOhm'}")
    axes.axhline(45, color="black", linewidth=0.8)
    axes.set_xlabel("load (mA)")
    axes.set_ylabel("phase margin (deg), 100 pF")
    axes.legend(fontsize=6, ncol=2)
    save(fig, "phase_margin.png")


def supply_rejection(rows):
    fig, axes = figure()
    for corner in CORNERS:
        points = [(float(r["x"]), float(r["y"])) for r in rows if r["corner"] == corner and r["kind"] == "psr"]
        axes.semilogx([p[0] for p in points], [p[1] for p in points], color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB), 20 mA")
    axes.legend(fontsize=7)
    save(fig, "supply_rejection.png")


def load_step():
    folder = ROOT / "build/model/typ/spec/model/typ"
    fig, axes = figure()
    for name, label, style in (("step.txt", "transistors, extracted core", "-"), ("model_step.txt", "model", "--")):
        time, vout = columns(folder / name)
        axes.plot([t * 1e6 for t in time], vout, style, label=label)
    axes.set_xlim(18, 50)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V), typ, 100 pF")
    axes.legend(fontsize=7)
    save(fig, "load_step.png")


def start_up():
    fig, axes = figure()
    for corner in CORNERS:
        time, vout = columns(ROOT / f"build/startup/{corner}/spec/startup/{corner}_cload_1e-10/startup.txt")
        axes.plot([t * 1e6 for t in time], vout, color=COLOURS[corner], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V), 100 pF")
    axes.legend(fontsize=7)
    save(fig, "start_up.png")


def main():
    rows = records()
    phase_margin(rows)
    supply_rejection(rows)
    load_step()
    start_up()
    return 0


if __name__ == "__main__":
    sys.exit(main())

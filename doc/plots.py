"""Datasheet curves, drawn from the runs that the make targets leave in build/."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[0:0] = [str(ROOT / "benches"), str(ROOT / "char")]

from fixed_rz import SweepError, read_record  # noqa: E402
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


LOADS = [0.0, 1e-4, 1e-3, 2e-2]
NULLING = [("Mz-extracted", "Mz, extracted core", "-"), ("1720", "fixed 1.72 kOhm", "--"),
           ("5920", "fixed 5.92 kOhm", "-."), ("20400", "fixed 20.4 kOhm", ":")]


def worst_margins(path):
    """Worst phase margin at each load over the corners and both load capacitances."""
    try:
        runs = read_record(need(path), "loopgain")
    except SweepError as error:
        sys.exit(f"plots: {error}")
    worst = {}
    for (_, conditions), figures in runs.items():
        load, margin = dict(conditions).get("iload"), figures.get("pm_deg")
        if load is None or margin is None:
            sys.exit(f"plots: a run in {path} lacks its load or its margin")
        worst[load] = min(worst.get(load, float("inf")), margin)
    if sorted(worst) != LOADS:
        sys.exit(f"plots: {path} lacks a load of {LOADS}; run make fixed-rz first")
    return [worst[load] for load in LOADS]


def phase_margin():
    fig, axes = figure()
    for name, label, style in NULLING:
        margins = worst_margins(ROOT / f"build/char/fixed_rz/typ-slow-fast/{name}/loopgain.txt")
        axes.plot(range(len(LOADS)), margins, style, marker="o", label=label)
    axes.axhline(45, color="black", linewidth=0.8)
    axes.set_xticks(range(len(LOADS)), ["none", "0.1 mA", "1 mA", "20 mA"])
    axes.set_xlabel("load")
    axes.set_ylabel("worst phase margin (deg)")
    axes.legend(fontsize=7)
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
    phase_margin()
    supply_rejection(rows)
    load_step()
    start_up()
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The adaptive nulling network against fixed resistors: the variants' miller cell and the table of their runs."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGURATIONS = (ROOT / "signoff" / "gaynor.limits.toml", ROOT / "signoff" / "gaynor.toml")

LOWEST_OHM = 500
HIGHEST_OHM = 70e3
STEPS = 9

NULLING = re.compile(r"(?i)^\s*x(mz|rz)\S*\s")
SPEC_LOADS = (1e-4, 1e-3, 2e-2)
CLOADS = (0.0, 1e-10)
CORNERS = ("typ", "slow", "fast")


class SweepError(Exception):
    pass


# sweep

def values():
    ratio = (HIGHEST_OHM / LOWEST_OHM) ** (1 / (STEPS - 1))
    return [float(f"{LOWEST_OHM * ratio ** step:.3g}") for step in range(STEPS)]


def with_fixed_resistor(text, ohms):
    """The miller cell with its xmz and xrz instances, and their continuation lines, replaced by rfixed."""
    lines = text.splitlines()
    kept, removed, ports = [], 0, None
    dropping = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        if dropping and line.startswith("+"):
            continue
        dropping = bool(NULLING.match(line))
        if not dropping:
            kept.append(line)
            continue
        if ports is None or not {"cx", "vout"} <= {port.lower() for port in ports}:
            raise SweepError(f"{line.split()[0]} does not lie in a subcircuit with ports cx and vout")
        if not removed:
            kept.append(f"rfixed cx vout {ohms:g}")
        removed += 1
    if not removed:
        raise SweepError("no instance named xmz* or xrz*, so there is no nulling network to replace")
    return "\n".join(kept) + "\n"


# records

def limits():
    """(figure, min, max) of the three rows that the table judges, from the project's configuration."""
    rows = {}
    for path in CONFIGURATIONS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows[row["name"]] = row
    found = {}
    for label, name in (("phase margin", "phase_margin"), ("no-load step", "no_load_step"),
                        ("no-load ringing", "no_load_ringing")):
        if name not in rows:
            raise SweepError(f"the configuration has no row {name}")
        row = rows[name]
        found[label] = (row["figure"].split(".")[1], row.get("min"), row.get("max"))
    return found


def read_record(path, bench):
    """{(corner, conditions): figures} of the lines that signoff sim printed for bench."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no record at {path}")
    runs = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith(bench + " "):
            continue
        head, separator, tail = line.partition(": ")
        words = head.split()[1:]
        if not separator or not words:
            raise SweepError(f"{path.name} line {number}: not a run's line")
        try:
            conditions = tuple(sorted((name, float(value)) for name, value in (word.split("=", 1) for word in words[1:])))
        except ValueError:
            raise SweepError(f"{path.name} line {number}: unreadable conditions '{head}'")
        key = (words[0], conditions)
        if key in runs:
            raise SweepError(f"{path.name} line {number}: {head} was printed twice")
        figures = {}
        for pair in tail.split(", "):
            name, equals, value = pair.partition("=")
            if not equals:
                continue
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = None
        runs[key] = figures
    if not runs:
        raise SweepError(f"{path.name} holds no {bench} run")
    return runs


def figure(runs, corner, name, path, **conditions):
    """One figure of the only run at corner and conditions."""
    wanted = {key: float(value) for key, value in conditions.items()}
    found = [figures for (where, given), figures in runs.items()
             if where == corner and {key: value for key, value in given if key in wanted} == wanted]
    case = " ".join([corner, *(f"{key}={value:g}" for key, value in wanted.items())])
    if not found:
        raise SweepError(f"{path}: no run at {case}")
    if len(found) > 1:
        raise SweepError(f"{path}: {len(found)} runs at {case}")
    value = found[0].get(name)
    if value is None or not math.isfinite(value):
        raise SweepError(f"{path}: the run at {case} gave no {name}")
    return value


def place(corner, iload=None, cload=None):
    words = [corner]
    if iload is not None:
        words.append("no load" if iload == 0 else f"{iload * 1e3:g} mA")
    if cload is not None:
        words.append(f"{cload * 1e12:g} pF")
    return ", ".join(words)


def summary(folder, corners, bars):
    """The figures of one variant: worst cases of the loop and of the no-load bench."""
    folder = Path(folder)
    margin_name = bars["phase margin"][0]
    step_name = bars["no-load step"][0]
    ringing_name = bars["no-load ringing"][0]
    loop = read_record(folder / "loopgain.txt", "loopgain")
    still = read_record(folder / "noload.txt", "noload")

    margins = [(figure(loop, corner, margin_name, folder / "loopgain.txt", iload=iload, cload=cload), place(corner, iload, cload))
               for corner in corners for iload in SPEC_LOADS for cload in CLOADS]
    no_load = {cload: min((figure(loop, corner, margin_name, folder / "loopgain.txt", iload=0, cload=cload), corner)
                          for corner in corners) for cload in CLOADS}
    steps = [(figure(still, corner, step_name, folder / "noload.txt", cload=cload), place(corner, cload=cload))
             for corner in corners for cload in CLOADS]
    ringing = [(figure(still, corner, ringing_name, folder / "noload.txt", cload=cload), place(corner, cload=cload))
               for corner in corners for cload in CLOADS]

    worst_margin = min(margins)
    worst_step = max(steps)
    worst_ringing = max(ringing)
    fails = [label for label, value in (("phase margin", worst_margin[0]), ("no-load step", worst_step[0]),
                                        ("no-load ringing", worst_ringing[0]))
             if not within(value, *bars[label][1:])]
    return {"margin": worst_margin, "no_load": no_load, "step": worst_step, "ringing": worst_ringing, "fails": fails}


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(variants, corners):
    bars = limits()
    lines = ["| Nulling | Worst margin (deg) | Where | No load, 0 pF (deg) | No load, 100 pF (deg) "
             "| No-load step (mV) | Where | No-load ringing (mV) | Where | Fails |",
             "|---" * 10 + "|"]
    for name, folder in variants:
        figures = summary(folder, corners, bars)
        margin, where = figures["margin"]
        label = f"{float(name) / 1e3:g} kOhm" if re.fullmatch(r"[\d.]+", name) else name
        cells = [label, f"{margin:.1f}", where]
        cells += [f"{value:.1f} ({corner})" for value, corner in (figures["no_load"][cload] for cload in CLOADS)]
        cells += [f"{figures['step'][0]:.1f}", figures["step"][1], f"{figures['ringing'][0]:.2f}", figures["ringing"][1]]
        cells.append(", ".join(figures["fails"]) or "none")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="fixed_rz.py")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("values", help="the sweep's resistances in ohms")
    variant = commands.add_parser("variant", help="put one resistor in place of the nulling network")
    variant.add_argument("miller", type=Path)
    variant.add_argument("ohms", type=float)
    tabled = commands.add_parser("table", help="the table of each folder's loopgain.txt and noload.txt")
    tabled.add_argument("out", type=Path)
    tabled.add_argument("variants", nargs="+", metavar="NAME=FOLDER", help="NAME in ohms for a fixed resistor")
    tabled.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)

    try:
        if options.command == "values":
            print(" ".join(f"{value:g}" for value in values()))
        elif options.command == "variant":
            if not options.miller.is_file():
                raise SweepError(f"no miller cell at {options.miller}")
            options.miller.write_text(with_fixed_resistor(options.miller.read_text(), options.ohms))
        else:
            if any("=" not in entry for entry in options.variants):
                raise SweepError("variants are given as NAME=FOLDER")
            variants = [entry.split("=", 1) for entry in options.variants]
            text = table(variants, options.corners.split(","))
            options.out.write_text(text)
            print(text, end="")
    except SweepError as error:
        print(f"fixed_rz: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

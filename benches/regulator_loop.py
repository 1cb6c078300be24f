import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[0:0] = [str(ROOT / "benches"), str(ROOT / "extract")]

from measure import MeasureError, phase_margin, read_ac, read_raw, regulating, tian_loop_gain  # noqa: E402
from merge_fingers import MOS, NetlistError, logical_lines  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CASES = [(iload, cload) for iload in (1e-4, 1e-3, 2e-2) for cload in (0.0, 1e-10)]

DECK = """regulator loop gain by tian probe at the amplifier's input
.include {header}
.include {stdcells}
.include {split}
.include {root}/benches/sources.inc
.include {root}/benches/controls.inc
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 check uv ov fb_div fb_ea ldo_split
bload vout 0 i={iload} * tanh(v(vout) / 0.1)
cload vout 0 {cload}
.option rshunt=1e10
vprobe fb_div fb_ea dc 0 ac 0
iprobe 0 fb_ea dc 0 ac 0
.control
set num_threads=1
op
let vout_op = v(vout)
echo "raw_vout_op = $&vout_op"
alter vprobe acmag=1
ac dec 40 10 1g
wrdata tian_voltage.txt v(fb_div) v(fb_ea)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata tian_current.txt i(vprobe)
.endc
.end
"""


# the assembly joins the divider tap and the amplifier input in metal, so the gates on fb move to a
# new net fb_ea and the probe goes between the two, where the top-level variant of the decks puts it
def split_feedback(text, cell="ldo", net="fb", split="ldo_split"):
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise MeasureError(str(error)) from error
    opened = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(opened) != 1:
        raise MeasureError(f"the netlist holds {len(opened)} definitions of {cell}")
    start = opened[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise MeasureError(f"{cell} has no .ends")
    end = ends[0]
    ports = lines[start].split()[2:]
    if net in ports or f"{net}_ea" in ports:
        raise MeasureError(f"{net} is already a port of {cell}")

    body, moved = [], 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][:1] in "Xx" and len(words) > 5 and words[5] in MOS and words[2] == net:
            words[2] = f"{net}_ea"
            line = " ".join(words)
            moved += 1
        body.append(line)
    if moved == 0:
        raise MeasureError(f"no gate of {cell} sits on {net}")
    header = " ".join([".subckt", split, *ports, net, f"{net}_ea"])
    return "\n".join(lines[:start] + [header] + body + [f".ends {split}"] + lines[end + 1:]) + "\n", moved


def case_name(iload, cload):
    return f"{iload * 1e3:g}ma_{cload * 1e12:g}pf"


def run_case(work, header, split, vdd, iload, cload):
    folder = work / case_name(iload, cload)
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.format(header=header, stdcells=os.path.expandvars(STDCELLS), split=split, root=ROOT, vdd=vdd,
                       iload=iload, cload=cload)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder}")
    regulating(read_raw(folder / "run.log"))
    frequency, (v_return, v_forward) = read_ac(folder / "tian_voltage.txt", 2)
    frequency_two, (i_series,) = read_ac(folder / "tian_current.txt", 1)
    if frequency_two != frequency:
        raise MeasureError("the two tian runs have different sweeps")
    loop = tian_loop_gain(v_return, v_forward, [-value for value in i_series])
    return phase_margin(frequency, loop)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"regulator_loop: corner environment is missing or garbled: {error}", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/regulator_loop"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        text, moved = split_feedback(netlist.read_text())
        split = work / "split.spice"
        split.write_text(text)
        margins = {}
        for iload, cload in CASES:
            ugf, margin = run_case(work, header, split, vdd, iload, cload)
            margins[(iload, cload)] = margin
            print(f"pm_deg_{case_name(iload, cload).replace('.', 'p')} = {margin:.6g}")
            print(f"ugf_mhz_{case_name(iload, cload).replace('.', 'p')} = {ugf / 1e6:.6g}")
    except (OSError, MeasureError) as failure:
        print(f"regulator_loop: {failure}", file=sys.stderr)
        return 1

    worst = min(margins, key=margins.get)
    print(f"probed_gates = {moved}")
    print(f"pm_deg = {margins[worst]:.6g}")
    print(f"worst_iload_ma = {worst[0] * 1e3:.6g}")
    print(f"worst_cload_pf = {worst[1] * 1e12:.6g}")
    return 0 if all(math.isfinite(value) for value in margins.values()) else 1


if __name__ == "__main__":
    sys.exit(main())

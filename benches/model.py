"""The model bench: extract the model's parameters at the corner, then run the
0.1 to 20 mA load step on the model and on the transistors and compare undershoot."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import extract  # noqa: E402
from extract import ExtractError  # noqa: E402
from measure import MeasureError, need, read_columns, read_raw, read_transient, step_excursions  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NOMINAL_V = 0.9
VREF = 0.7
KNEE = 0.05
RISE_START = 20e-6
FALL_START = 40e-6
SETTLE = 2e-6

PASS_DECK = """pass cell for the model
.include {header}
.include {netlist}
vin vin 0 {vdd}
vgate gate 0 {vdd}
vout vout 0 {vout}
vrep rep 0 0.55
xpass vin gate vout rep pass
.control
set num_threads=1
dc vgate {sweep_low} {vdd} 0.002
wrdata pass_near.txt i(vout)
alter vout dc = {vout_far}
dc vgate {sweep_low} {vdd} 0.002
wrdata pass_far.txt i(vout)
.endc
.end
"""

CORE_BENCH = """.include {header}
.include {netlist}
.include {root}/benches/sources.inc
vin vin 0 {vdd}
vwindow vin_window 0 {vdd}
vout vout 0 dc {vout} ac 0
vdivider vout vout_divider 0
vgate gate 0 dc {vgate} ac 0
irep vbench rep 0
rtest test 0 1k
rrefb refb 0 100k
rref1 ref1 0 100k
rref4 ref4 0 100k
rref15 ref15 0 100k
xcore vin 0 vref iref nbias fb_core gate rep vout test refb ref1 ref4 ref15 cx core
vfb fb fb_core 0
xdivider vout_divider uv_tap fb ov_tap 0 divider
xwindow vin_window 0 vref uv_tap ov_tap nbias 0 uv ov window
cuv uv 0 5f
cov ov 0 5f
"""

# the miller branch and the gate admittance at one replica current
MILLER_POINT = """
alter irep dc = {irep_LOAD}
ac lin 1 {f_miller} {f_miller}
let branch = i(vout)
let admittance = -i(vgate)
let branch_LOAD_re = real(branch)
echo "raw_branch_LOAD_re = $&branch_LOAD_re"
let branch_LOAD_im = imag(branch)
echo "raw_branch_LOAD_im = $&branch_LOAD_im"
let gate_LOAD_re = real(admittance)
echo "raw_gate_LOAD_re = $&gate_LOAD_re"
let gate_LOAD_im = imag(admittance)
echo "raw_gate_LOAD_im = $&gate_LOAD_im"
"""

CORE_DC_DECK = """core, divider and window for the model, dc
""" + CORE_BENCH + """.control
set num_threads=1
dc vout {sweep_low} {sweep_high} 0.0005
wrdata ea_transfer.txt v(fb) i(vgate)
alter irep dc = {irep_heavy}
dc vout {sweep_low} {sweep_high} 0.0005
wrdata ea_transfer_heavy.txt v(fb) i(vgate)
alter irep dc = 0
alter vout dc = {vout_sink}
dc vgate 0 {vdd} 0.002
wrdata ea_floor.txt i(vgate)
.endc
.end
"""

CORE_AC_DECK = """core, divider, window and pass cell for the model, operating point and ac
""" + CORE_BENCH + """vpass_in pass_in 0 {vdd}
vpass_gate pass_gate 0 dc {vdd} ac 0
vpass_out pass_out 0 dc {vout_nominal} ac 0
vpass_rep pass_rep 0 {v_rep}
xpass pass_in pass_gate pass_out pass_rep pass
vprobe_top probe_top 0 dc {vout} ac 0
vprobe_fb probe_fb 0 dc {vref} ac 0
xdivider_probe probe_top probe_uv probe_fb probe_ov 0 divider
.control
set num_threads=1
dc vgate {gate_low} {gate_high} 0.002
wrdata ea_output.txt i(vgate)

op
echo "raw_core_supply = $&i(vin)"
echo "raw_window_supply = $&i(vwindow)"
echo "raw_divider_current = $&i(vdivider)"
echo "raw_fb = $&v(fb)"
echo "raw_uv_tap = $&v(uv_tap)"
echo "raw_ov_tap = $&v(ov_tap)"
echo "raw_vout = $&v(vout)"

alter vgate ac = 1
""" + "".join(MILLER_POINT.replace("LOAD", load) for load in ("none", "light", "heavy")) + """
alter vgate ac = 0
alter vout ac = 1
ac lin 1 {f_divider} {f_divider}
let input = i(vfb) / v(fb)
let input_im = imag(input)
echo "raw_input_im = $&input_im"
alter vout ac = 0
alter vprobe_top ac = 1
ac lin 1 {f_divider} {f_divider}
let coupling_im = imag(i(vprobe_fb))
echo "raw_coupling_im = $&coupling_im"
alter vprobe_top ac = 0
alter vprobe_fb ac = 1
ac lin 1 {f_divider} {f_divider}
let tap_im = imag(i(vprobe_fb))
echo "raw_tap_im = $&tap_im"
alter vprobe_fb ac = 0

alter vpass_gate dc = {gate_light}
alter vpass_gate ac = 1
ac lin 1 {f_pass} {f_pass}
let pass_gate_light_im = imag(i(vpass_gate))
echo "raw_pass_gate_light_im = $&pass_gate_light_im"
let pass_drain_light_im = imag(i(vpass_out))
echo "raw_pass_drain_light_im = $&pass_drain_light_im"
alter vpass_gate dc = {gate_heavy}
ac lin 1 {f_pass} {f_pass}
let pass_gate_heavy_im = imag(i(vpass_gate))
echo "raw_pass_gate_heavy_im = $&pass_gate_heavy_im"
let pass_drain_heavy_im = imag(i(vpass_out))
echo "raw_pass_drain_heavy_im = $&pass_drain_heavy_im"
alter vpass_gate ac = 0
alter vpass_out ac = 1
ac lin 1 {f_pass} {f_pass}
let pass_out_heavy_im = imag(i(vpass_out))
echo "raw_pass_out_heavy_im = $&pass_out_heavy_im"
alter vpass_out ac = 0

op
echo "raw_replica_out = $&i(vpass_out)"
echo "raw_replica_rep = $&i(vpass_rep)"
echo "raw_rep_voltage = $&v(rep)"

alter vpass_gate dc = {gate_floor}
alter vpass_out dc = {vout_on}
op
echo "raw_on_current = $&i(vpass_out)"
.endc
.end
"""

STEP_DECK = """transistor load step for the model's comparison
.include {header}
.include {netlist}
.include {stdcells}
.include {root}/circuits/gaynor.spice
.include {root}/benches/sources.inc
.include {root}/benches/controls.inc
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 pwl(0 1e-4 20u 1e-4 21u 20e-3 40u 20e-3 41u 1e-4 50u 1e-4)
cload vout 0 100p
.control
set num_threads=1
save v(vout)
tran 5n 50u 0 5n
wrdata step.txt v(vout)
.endc
.end
"""

STEP_BENCH = """`timescale 1ns / 1ps

module model_step;
    real vin = {vdd};
    real iload = 1e-4;
    real vout, vgate, ivin;
    logic uv, ov;
    integer trace;

    regulator_model #(
{parameters}    ) dut (
        .vin(vin), .iload(iload), .bleed(1'b0), .en1(1'b0), .en4(1'b0), .en15(1'b0), .check(1'b0),
        .vout(vout), .vgate(vgate), .ivin(ivin), .uv(uv), .ov(ov)
    );

    initial begin
        trace = $fopen("model_step.txt", "w");
        while ($realtime < 50000.0) begin
            #5;
            if ($realtime > 20000.0 && $realtime <= 21000.0) iload = 1e-4 + (20e-3 - 1e-4) * ($realtime - 20000.0) / 1000.0;
            if ($realtime > 40000.0 && $realtime <= 41000.0) iload = 20e-3 - (20e-3 - 1e-4) * ($realtime - 40000.0) / 1000.0;
            $fwrite(trace, "%e %e\\n", $realtime * 1e-9, vout);
        end
        $fclose(trace);
        $finish;
    end
endmodule
"""


def run_ngspice(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractError(f"ngspice failed on {deck.name}, see {log}")
    return read_raw(log)


def sweep(path, count):
    rows = read_columns(path, 2 * count)
    return [row[0] for row in rows], [[row[2 * index + 1] for row in rows] for index in range(count)]


def extract_parameters(work, header, netlist, vdd, temperature):
    u_t = extract.thermal_voltage(temperature)
    common = {"header": header, "netlist": netlist, "vdd": vdd, "vref": VREF, "vout": NOMINAL_V, "root": ROOT}
    parameters = {"VREF": VREF, "U_T": u_t}

    # pass device in saturation at the nominal output, and 50 mV lower for its output conductance
    vout_far = NOMINAL_V - 0.05
    run_ngspice(work, "pass", PASS_DECK.format(**common, sweep_low=vdd - 1.0, vout_far=vout_far))
    gate, (near,) = sweep(work / "pass_near.txt", 1)
    _, (far,) = sweep(work / "pass_far.txt", 1)
    vsg = [vdd - value for value in gate]
    i_spec, v_th, slope, rms_mv = extract.fit_ekv(vsg[::-1], near[::-1], u_t)
    gate_heavy = vdd - extract.ekv_vsg(extract.HEAVY_A, i_spec, v_th, slope, u_t)
    gate_light = vdd - extract.ekv_vsg(extract.LIGHT_A, i_spec, v_th, slope, u_t)
    gate_middle = vdd - extract.ekv_vsg(extract.MIDDLE_A, i_spec, v_th, slope, u_t)
    lam = extract.channel_modulation(extract.interpolate(gate, near, gate_heavy),
                                     extract.interpolate(gate, far, gate_heavy),
                                     vdd - NOMINAL_V, vdd - vout_far)
    # the fit holds the current at the nominal vsd, so i_spec takes out its own (1 + lambda vsd)
    i_spec = i_spec / (1 + lam * (vdd - NOMINAL_V))
    parameters.update(I_SPEC=i_spec, V_TH=v_th, N_SLOPE=slope, LAMBDA=lam)

    # replica currents of the load points, from a guess of the replica ratio that the
    # operating point below then measures
    k_guess = 330.0
    light = extract.LIGHT_A + 10e-6
    heavy = extract.HEAVY_A + 10e-6

    # amplifier transfer against fb through the divider, without replica current and at 20 mA's, and its floor
    run_ngspice(work, "core_dc", CORE_DC_DECK.format(
        **common, vgate=gate_middle, sweep_low=NOMINAL_V - 0.25, sweep_high=NOMINAL_V + 0.25,
        vout_sink=NOMINAL_V * 0.7, irep_heavy=heavy / k_guess))
    _, (fb, current) = sweep(work / "ea_transfer.txt", 2)
    i_tail, gm_ea, fb_zero = extract.ea_transfer(fb, current)
    _, (fb_heavy, current_heavy) = sweep(work / "ea_transfer_heavy.txt", 2)
    i_tail_heavy, gm_ea_heavy, _ = extract.ea_transfer(fb_heavy, current_heavy)
    parameters.update(A_TAIL=extract.replica_slope(i_tail, i_tail_heavy, heavy / k_guess),
                      GM_SLOPE=extract.replica_slope(gm_ea, gm_ea_heavy, heavy / k_guess))
    outputs, (sink,) = sweep(work / "ea_floor.txt", 1)
    v_floor = extract.ea_floor(outputs, [-value for value in sink], KNEE)
    vout_zero = extract.interpolate(fb, [row[0] for row in read_columns(work / "ea_transfer.txt", 4)], fb_zero)
    parameters.update(GM_EA=gm_ea, I_TAIL=i_tail, V_OFFSET=fb_zero - VREF, V_MIRROR=vdd - gate_middle, V_FLOOR=v_floor)

    # operating point, miller branch, divider response and pass capacitances
    raw = run_ngspice(work, "core_ac", CORE_AC_DECK.format(
        **{**common, "vout": vout_zero}, vgate=gate_middle, vout_nominal=NOMINAL_V, gate_low=gate_middle - 0.02, gate_high=gate_middle + 0.02,
        v_rep=0.55, irep_none=0.0, irep_light=light / k_guess, irep_heavy=heavy / k_guess,
        f_miller=1e6, f_divider=3e6, f_pass=1e6, gate_light=gate_light, gate_heavy=gate_heavy,
        gate_floor=v_floor, vout_on=vdd - 0.05))
    gate_points, (output_current,) = sweep(work / "ea_output.txt", 1)
    parameters["R_EA"] = extract.output_resistance(gate_points, output_current)

    names = ["core_supply", "window_supply", "divider_current", "fb", "uv_tap", "ov_tap", "vout",
             "branch_none_re", "branch_none_im", "branch_light_re", "branch_light_im", "branch_heavy_re", "branch_heavy_im",
             "gate_heavy_re", "gate_heavy_im", "input_im", "coupling_im", "tap_im",
             "pass_gate_light_im", "pass_drain_light_im", "pass_gate_heavy_im", "pass_drain_heavy_im",
             "pass_out_heavy_im", "replica_out", "replica_rep", "on_current"]
    values = dict(zip(names, need(raw, *names)))
    r_divider = values["vout"] / values["divider_current"]
    beta = values["fb"] / values["vout"]
    r_top, r_bottom = r_divider * (1 - beta), r_divider * beta
    # the probe divider has fb held: cff couples the top into it, and fb alone sees cff, the ladder and the amplifier's input
    omega_divider = 2 * math.pi * 3e6
    c_ff = abs(values["coupling_im"]) / omega_divider
    c_fb = abs(values["tap_im"]) / omega_divider - c_ff + abs(values["input_im"]) / omega_divider
    parameters.update(R_TOP=r_top, R_BOTTOM=r_bottom, C_FF=c_ff, C_FB=c_fb,
                      BETA_UV=values["uv_tap"] / values["vout"], BETA_OV=values["ov_tap"] / values["vout"],
                      I_CORE=-values["core_supply"], I_WINDOW=-values["window_supply"])

    # without replica current mz is off and the branch is r_c1 alone
    r_c1, _ = extract.miller_branch(1 / complex(values["branch_none_re"], values["branch_none_im"]), 1e6)
    rz_light, _ = extract.miller_branch(1 / complex(values["branch_light_re"], values["branch_light_im"]), 1e6)
    rz_heavy, c_c = extract.miller_branch(1 / complex(values["branch_heavy_re"], values["branch_heavy_im"]), 1e6)
    gate_heavy_admittance = complex(values["gate_heavy_re"], values["gate_heavy_im"])
    branch_heavy = complex(values["branch_heavy_re"], values["branch_heavy_im"])
    c_ea = extract.phase_capacitance(gate_heavy_admittance - branch_heavy, 1e6)
    # md carries the replica current; k_replica scales it to the pass current at the same density
    k_replica = values["replica_out"] / values["replica_rep"]
    r_z0, n_z = extract.nulling_law(
        extract.variable_branch(rz_light, r_c1), extract.variable_branch(rz_heavy, r_c1),
        extract.ekv_gm(k_replica * light / k_guess, i_spec, slope, u_t),
        extract.ekv_gm(k_replica * heavy / k_guess, i_spec, slope, u_t))

    omega = 2 * math.pi * 1e6
    c_gd = (values["pass_drain_light_im"] + values["pass_drain_heavy_im"]) / 2 / omega
    c_gg = -(values["pass_gate_light_im"] + values["pass_gate_heavy_im"]) / 2 / omega
    c_dd = -values["pass_out_heavy_im"] / omega
    parameters.update(C_C=c_c, C_EA=c_ea, R_C1=r_c1, R_Z0=r_z0, N_Z=n_z, C_GD=abs(c_gd), C_GATE=c_gg - abs(c_gd),
                      C_DRAIN=c_dd - abs(c_gd),
                      K_REPLICA=k_replica,
                      R_ON=0.05 / values["on_current"])

    notes = {"ekv_fit_rms_mv": rms_mv, "rz_none_ohm": r_c1, "rz_light_ohm": rz_light, "rz_heavy_ohm": rz_heavy,
             "c_gate_light_f": -values["pass_gate_light_im"] / omega - abs(c_gd),
             "c_gate_heavy_f": -values["pass_gate_heavy_im"] / omega - abs(c_gd),
             "vout_zero_v": vout_zero}
    return parameters, notes


def run_model(work, parameters, vdd):
    bench = work / "model_step.sv"
    bench.write_text(STEP_BENCH.format(vdd=vdd, parameters=extract.sv_parameters(parameters)))
    simulation = work / "model_step.vvp"
    for command in (["iverilog", "-g2012", "-o", str(simulation), str(ROOT / "model/regulator.sv"), str(bench)],
                    ["vvp", "-n", str(simulation)]):
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise ExtractError(f"{command[0]} failed: {result.stderr.strip()[:400]}")
    time, (vout,) = read_transient(work / "model_step.txt", 1)
    return step_excursions(time, vout, RISE_START, FALL_START, SETTLE)


def run_transistors(work, header, netlist, vdd):
    deck = STEP_DECK.format(header=header, netlist=netlist, vdd=vdd, root=ROOT,
                            stdcells=os.path.expandvars(STDCELLS))
    run_ngspice(work, "step", deck)
    time, (vout,) = read_transient(work / "step.txt", 1)
    return step_excursions(time, vout, RISE_START, FALL_START, SETTLE)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: corner environment is missing or garbled: {error}", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model"))
    work.mkdir(parents=True, exist_ok=True)

    try:
        parameters, notes = extract_parameters(work, header, netlist, vdd, temperature)
        (work / "parameters.svh").write_text(extract.sv_parameters(parameters))
        with open(work / "parameters.txt", "w") as listing:
            for name, value in {**parameters, **notes}.items():
                listing.write(f"{name} = {value:.6g}\n")
        model_under, model_over = run_model(work, parameters, vdd)
        transistor_under, transistor_over = run_transistors(work, header, netlist, vdd)
        error = extract.error_pct(model_under, transistor_under)
    except (ExtractError, MeasureError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"undershoot_model_mv = {model_under:.6g}")
    print(f"undershoot_transistors_mv = {transistor_under:.6g}")
    print(f"undershoot_error_pct = {error:.6g}")
    print(f"overshoot_model_mv = {model_over:.6g}")
    print(f"overshoot_transistors_mv = {transistor_over:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

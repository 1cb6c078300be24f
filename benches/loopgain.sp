loop gain by tian probe between the divider tap and the amplifier input
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 check uv ov fb_div fb_ea regulator_split

* load current that fades below 0.1 v, so the operating point search cannot drag vout below
* gnd while the regulator is off. newton found no point, or a wrong one 6 mv low, with an ideal
* source at slow; at 0.9 v the fade leaves a conductance under 1e-8 s
bload vout 0 i={iload} * tanh(v(vout) / 0.1)
cload vout 0 {cload}

* 10 gohm from every node to gnd; without it newton lost the operating point at ss, -20 c,
* 1.32 v and 20 ma once the rz test current was applied
.option rshunt=1e10

* tian probe
vprobe fb_div fb_ea dc 0 ac 0
iprobe 0 fb_ea dc 0 ac 0

* rz test current
* a dc current into cx, the node between cc and mz, flows through mz alone, so its drop gives rz
irz 0 xdut.cx dc 0

.control
set num_threads=1
let rz_test = 1e-6
alter irz dc=1e-6
op
let drop_plus = v(xdut.cx) - v(vout)
let vout_op = v(vout)
alter irz dc=-1e-6
op
let drop_minus = v(xdut.cx) - v(vout)
echo "raw_rz_drop_plus = $&op1.drop_plus"
echo "raw_rz_drop_minus = $&drop_minus"
echo "raw_rz_test_a = $&rz_test"
echo "raw_vout_op = $&op1.vout_op"
alter irz dc=0

alter vprobe acmag=1
ac dec 40 10 1g
wrdata tian_voltage.txt v(fb_div) v(fb_ea)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
wrdata tian_current.txt i(vprobe)
.endc
.end

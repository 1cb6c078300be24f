loop gain by tian probe between the divider tap and the amplifier input
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov fb_div fb_ea regulator_split
iload vout 0 {iload}
cload vout 0 {cload}

* tian probe
vprobe fb_div fb_ea dc 0 ac 0
iprobe 0 fb_ea dc 0 ac 0

* rz test current
* a dc current into the node between cc and mz flows through mz alone, so its drop gives rz
irz 0 xdut.xcore.xmiller.cx dc 0

.control
set num_threads=1
let rz_test = 1e-6
alter irz dc=1e-6
op
let drop_plus = v(xdut.xcore.xmiller.cx) - v(vout)
let vout_op = v(vout)
alter irz dc=-1e-6
op
let drop_minus = v(xdut.xcore.xmiller.cx) - v(vout)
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

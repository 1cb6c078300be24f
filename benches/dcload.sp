dc output at 0.1 and 20 mA
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 1e-4
cload vout 0 100p
.control
set num_threads=1
save v(vout)
op
let v_light = v(vout)
alter iload dc=20e-3
op
let v_heavy = v(vout)
echo "raw_v_light = $&op1.v_light"
echo "raw_v_heavy = $&v_heavy"
.endc
.end

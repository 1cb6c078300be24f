supply rejection at 20 mA
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 dc {vdd} ac 1
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 20e-3
cload vout 0 100p
.control
set num_threads=1
save v(vout) v(vin)
op
echo "raw_vout_op = $&v(vout)"
ac dec 20 1k 10meg
wrdata psr.txt v(vout) v(vin)
.endc
.end

load step from light to 20 mA and back; light is 0.1 mA and the edges 1 us unless set
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
.param edge=1u light=1e-4
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 pwl(0 {light} 20u {light} {20u+edge} 20e-3 40u 20e-3 {40u+edge} {light} 60u {light})
cload vout 0 {cload}
.control
set num_threads=1
save v(vout)
tran 5n 60u 0 5n
wrdata loadstep.txt v(vout)
echo "raw_rise_start = 20e-6"
echo "raw_fall_start = 40e-6"
echo "raw_settle_window = 2e-6"
.endc
.end

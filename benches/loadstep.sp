load step 0.1 to 20 mA and back, 1 us edges unless edge is set
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
.param edge=1u
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 pwl(0 1e-4 20u 1e-4 {20u+edge} 20e-3 40u 20e-3 {40u+edge} 1e-4 60u 1e-4)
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

start-up from a vin ramp with vref and iref present; the ramp is 1 us unless set
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
.param ramp=1u
.csparam ramp={ramp}
vin vin 0 pwl(0 0 2u 0 {2u+ramp} {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
rload vout 0 9k
cload vout 0 {cload}
.control
set num_threads=1
save v(vout)
let stop = ramp + 29e-6
let final_start = ramp + 25e-6
tran 5n $&stop 0 5n
wrdata startup.txt v(vout)
echo "raw_ramp_start = 2e-6"
echo "raw_final_start = $&final_start"
.endc
.end

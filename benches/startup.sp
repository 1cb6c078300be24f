start-up from a 1 us vin ramp with vref and iref present
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 pwl(0 0 2u 0 3u {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
rload vout 0 9k
cload vout 0 {cload}
.control
set num_threads=1
save v(vout)
tran 5n 30u 0 5n
wrdata startup.txt v(vout)
echo "raw_ramp_start = 2e-6"
echo "raw_final_start = 26e-6"
.endc
.end

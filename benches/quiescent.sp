quiescent current with no load, iref included
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 pwl(0 0 2u 0 3u {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
cload vout 0 100p
.control
set num_threads=1
save v(vout) i(vin) i(vbench)
tran 10n 80u 0 10n
wrdata quiescent.txt v(vout) i(vin) i(vbench)
echo "raw_steady_start = 60e-6"
echo "raw_steady_limit_v = 1e-3"
.endc
.end

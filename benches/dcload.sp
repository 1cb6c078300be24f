output at 0.1 and 20 mA, each read once the output has settled
* a transient from power-up, because an operating point of the whole regulator failed for
* some mismatch samples even after gmin and source stepping; it starts from zero (uic),
* where every device is off and newton found no operating point at the slow corner either
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 pwl(0 0 1u 0 2u {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 pwl(0 1e-4 40u 1e-4 45u 20e-3)
cload vout 0 100p
.control
set num_threads=1
save v(vout)
tran 10n 60u 0 50n uic
wrdata dcload.txt v(vout)
echo "raw_light_start = 36e-6"
echo "raw_light_stop = 40e-6"
echo "raw_heavy_start = 56e-6"
echo "raw_heavy_stop = 60e-6"
echo "raw_steady_limit_v = 0.5e-3"
.endc
.end

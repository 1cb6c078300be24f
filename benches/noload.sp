no load: only the divider on vout, then a 0.1 mA pulse with 100 ns edges and back to no load
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 pwl(0 0 2u 0 3u {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
iload vout 0 pwl(0 0 40u 0 40.1u 1e-4 50u 1e-4 50.1u 0)
cload vout 0 {cload}
.control
set num_threads=1
save v(vout)
tran 5n 60u 0 5n
wrdata noload.txt v(vout)
echo "raw_ripple_start = 30e-6"
echo "raw_rise_start = 40e-6"
echo "raw_fall_start = 50e-6"
echo "raw_settle_window = 2e-6"
echo "raw_ring_start = 2e-6"
echo "raw_ring_stop = 5e-6"
.endc
.end

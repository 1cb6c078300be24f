no load: only the divider on vout, settled after power-up
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 pwl(0 0 2u 0 3u {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
cload vout 0 {cload}
.control
set num_threads=1
save v(vout)
tran 5n 60u 0 5n
wrdata noload.txt v(vout)
echo "raw_window_start = 50e-6"
.endc
.end

test mode aborted at full sink load: every enable, the bleed and test fall together
.include sources.inc
.include ../circuits/gaynor.spice

* lag delays the fall of test after the enables', and leads it when negative; the first falls at 10 us
.param lag=0

* no load beside the sinks, so the abort ends with the divider alone, as in the always-on core's sleep
vin vin 0 {vdd}
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
cload vout 0 {cload}

* window outputs into the sequencer's input cells
xuvload uvbuffer uv vin 0 sg13g2_buf_1
xovload ovbuffer ov vin 0 sg13g2_buf_1

* test pins through 1 kohm and the sequencer's output cells, 1 ns edges, high from the start
vtest test_source 0 pwl(0 {vdd} {10u+max(lag,0)} {vdd} {10.001u+max(lag,0)} 0)
venable enable_source 0 pwl(0 {vdd} {10u+max(-lag,0)} {vdd} {10.001u+max(-lag,0)} 0)
rtest test_source test_in 1k
renable enable_source enable_in 1k
xtestdrive test test_in vin 0 sg13g2_buf_1
xbleeddrive bleed enable_in vin 0 sg13g2_buf_1
xen1drive en1 enable_in vin 0 sg13g2_buf_1
xen4drive en4 enable_in vin 0 sg13g2_buf_1
xen15drive en15 enable_in vin 0 sg13g2_buf_1

.control
set num_threads=1
* the sink current is read as the drop on the sinks' vout strap
save v(vout) v(xdut.xsplit.sink_top)
tran 5n 20u 0 5n
let strap_drop = v(vout) - v(xdut.xsplit.sink_top)
wrdata abort.txt v(vout) strap_drop
echo "raw_edge = 10e-6"
echo "raw_settle_window = 2e-6"
.endc
.end

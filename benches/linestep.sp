line step 1.1 to 1.32 v and back, 1 us edges unless edge is set, at a fixed load
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
.param edge=1u
vin vin 0 pwl(0 1.1 20u 1.1 {20u+edge} 1.32 40u 1.32 {40u+edge} 1.1 60u 1.1)
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
* load current that fades below 0.1 v, and 10 gohm from every node to gnd, as in the loop-gain
* bench; newton lost the operating point at slow and 20 ma with an ideal source
bload vout 0 i={iload} * tanh(v(vout) / 0.1)
.option rshunt=1e10
cload vout 0 100p
.control
set num_threads=1
save v(vout)
tran 5n 60u 0 5n
wrdata linestep.txt v(vout)
echo "raw_rise_start = 20e-6"
echo "raw_fall_start = 40e-6"
echo "raw_settle_window = 2e-6"
.endc
.end

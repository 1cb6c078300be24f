supply rejection at 20 mA
.include sources.inc
.include controls.inc
.include ../circuits/gaynor.spice
vin vin 0 dc {vdd} ac 1
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator
* load current that fades below 0.1 v, as in the loop-gain bench, for the operating point
bload vout 0 i=20e-3 * tanh(v(vout) / 0.1)
cload vout 0 100p

* 10 gohm from every node to gnd, as in the loop-gain bench, for the operating point
.option rshunt=1e10
.control
set num_threads=1
save v(vout) v(vin) v(iref)
op
echo "raw_vout_op = $&v(vout)"
echo "iref_v = $&v(iref)"
ac dec 20 1k 10meg
wrdata psr.txt v(vout) v(vin)
.endc
.end

power-up with the iref pin open, 0.1 mA load and 100 pf
.include controls.inc
.include ../circuits/gaynor.spice

* vref through its source impedance; iref is connected to the ip alone
vrefsource vrefsource 0 0.7
rvrefsource vrefsource vref 10k

vin vin 0 pwl(0 0 2u 0 3u {vdd})
xdut vin 0 vout vref iref test bleed en1 en4 en15 uv ov regulator

* a resistor, because a current source would pull vout below gnd once the regulator is off
rload vout 0 9k
cload vout 0 100p

.control
set num_threads=1
save v(vout) v(vin) i(vin) v(iref) v(xdut.xsplit.gate) v(xdut.xsplit.nbias)

* with nbias near gnd the loop moves on leakage currents. at the slow corner vout holds
* near 0.66 v for about 0.5 ms and then falls to gnd, so the run is long and reads its last 0.2 ms
tran 100n 4m 0 1u

* last 0.2 ms
meas tran vout_final avg v(vout) from=3.8m to=4m > /dev/null
meas tran vout_ripple pp v(vout) from=3.8m to=4m > /dev/null
meas tran supply avg i(vin) from=3.8m to=4m > /dev/null
meas tran iref_pin avg v(iref) from=3.8m to=4m > /dev/null
meas tran nbias avg v(xdut.xsplit.nbias) from=3.8m to=4m > /dev/null
meas tran gate avg v(xdut.xsplit.gate) from=3.8m to=4m > /dev/null

* ngspice currents flow into the source's positive node, so the drawn current is negative
let supply_ua = -supply * 1e6
let load_ua = vout_final / 9e3 * 1e6
let ground_ua = supply_ua - load_ua
let ripple_mv = vout_ripple * 1e3
let gate_drop_mv = (v(vin)[length(time) - 1] - gate) * 1e3
echo "vout_final_v = $&vout_final"
echo "vout_ripple_mv = $&ripple_mv"
echo "supply_ua = $&supply_ua"
echo "ground_ua = $&ground_ua"
echo "iref_pin_v = $&iref_pin"
echo "nbias_v = $&nbias"
echo "gate_drop_mv = $&gate_drop_mv"
.endc
.end

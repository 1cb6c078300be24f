disabled-sink leakage into vout, with the test references on or off

.param vload=0.9
.param refon=1

vsupply vin 0 {vdd}
vload vout 0 {vload}

* test-mode references at 10 uA when refon is 1
irefb vin refb pwl(0 0 1u 0 1.1u {10u*refon})
iref1 vin ref1 pwl(0 0 1u 0 1.1u {10u*refon})
iref4 vin ref4 pwl(0 0 1u 0 1.1u {10u*refon})
iref15 vin ref15 pwl(0 0 1u 0 1.1u {10u*refon})

* every sink on from 10 to 40 us, then off
vbleed bleed_source 0 pwl(0 0 10u 0 10.002u {vdd} 40u {vdd} 40.002u 0)
ven en_source 0 pwl(0 0 10u 0 10.002u {vdd} 40u {vdd} 40.002u 0)
rbleed bleed_source bleed_in 1k
ren en_source en_in 1k
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xbleeddrive bleed bleed_in vin 0 sg13g2_buf_1
xen1drive en1 en_in vin 0 sg13g2_buf_1
xen4drive en4 en_in vin 0 sg13g2_buf_1
xen15drive en15 en_in vin 0 sg13g2_buf_1

xsinks vout 0 vin bleed en1 en4 en15 refb ref1 ref4 ref15 sinks

.control
set num_threads=1
tran 20n 100u

let total = -i(vload)
meas tran before avg total from=8u to=10u > /dev/null
meas tran after avg total from=90u to=100u > /dev/null
let leak_before_ua = before*1e6
let leak_after_ua = after*1e6
let supply = -i(vsupply)
meas tran supply_after avg supply from=90u to=100u > /dev/null
let supply_after_ua = supply_after*1e6
meas tran one_gate_mv find v(xsinks.one_gate) at=100u > /dev/null
meas tran four_gate_mv find v(xsinks.four_gate) at=100u > /dev/null
meas tran fifteen_gate_mv find v(xsinks.fifteen_gate) at=100u > /dev/null
let one_gate_mv = one_gate_mv*1e3
let four_gate_mv = four_gate_mv*1e3
let fifteen_gate_mv = fifteen_gate_mv*1e3
echo "leak_before_ua = $&leak_before_ua"
echo "leak_after_ua = $&leak_after_ua"
echo "supply_after_ua = $&supply_after_ua"
echo "one_gate_mv = $&one_gate_mv"
echo "four_gate_mv = $&four_gate_mv"
echo "fifteen_gate_mv = $&fifteen_gate_mv"
.endc

.end

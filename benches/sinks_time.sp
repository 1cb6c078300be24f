test-load sink currents against time, each enable in the test's order

.param vload=0.9

* supply, and vout held by the bench
vsupply vin 0 {vdd}
vload vout 0 {vload}

* test-mode reference currents, on at 1 us
irefb vin refb pwl(0 0 1u 0 1.1u 10u)
iref1 vin ref1 pwl(0 0 1u 0 1.1u 10u)
iref4 vin ref4 pwl(0 0 1u 0 1.1u 10u)
iref15 vin ref15 pwl(0 0 1u 0 1.1u 10u)

* enables: bleed at 2 us, then 1, 1+4, 1+4+15, 1, and all off
vbleed bleed_source 0 pwl(0 0 2u 0 2.002u {vdd})
ven1 en1_source 0 pwl(0 0 10u 0 10.002u {vdd} 90u {vdd} 90.002u 0)
ven4 en4_source 0 pwl(0 0 30u 0 30.002u {vdd} 70u {vdd} 70.002u 0)
ven15 en15_source 0 pwl(0 0 50u 0 50.002u {vdd} 70u {vdd} 70.002u 0)
rbleed bleed_source bleed_in 1k
ren1 en1_source en1_in 1k
ren4 en4_source en4_in 1k
ren15 en15_source en15_in 1k
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xbleeddrive bleed bleed_in vin 0 sg13g2_buf_1
xen1drive en1 en1_in vin 0 sg13g2_buf_1
xen4drive en4 en4_in vin 0 sg13g2_buf_1
xen15drive en15 en15_in vin 0 sg13g2_buf_1

xsinks vout 0 vin bleed en1 en4 en15 refb ref1 ref4 ref15 sinks

.control
set num_threads=1
tran 20n 105u

* settled currents from the steps of the total
let total = -i(vload)
meas tran level_idle avg total from=1.6u to=2u > /dev/null
meas tran level_base avg total from=8u to=10u > /dev/null
meas tran level_one avg total from=28u to=30u > /dev/null
meas tran level_four avg total from=48u to=50u > /dev/null
meas tran level_fifteen avg total from=68u to=70u > /dev/null
let bleed_ma = (level_base - level_idle)*1e3
let one_ma = (level_one - level_base)*1e3
let four_ma = (level_four - level_one)*1e3
let fifteen_ma = (level_fifteen - level_four)*1e3

* each sink current is proportional to the voltage across its own source resistor, so
* that voltage gives the sink's edges and its moves while another sink switches
let bleed_sense = v(xsinks.bleed_sinksource)
let one_sense = v(xsinks.one_sinksource)
let four_sense = v(xsinks.four_sinksource)
let fifteen_sense = v(xsinks.fifteen_sinksource)

* edges, 10 to 90% of each sink's own swing
meas tran one_low avg one_sense from=8u to=10u > /dev/null
meas tran one_high avg one_sense from=28u to=30u > /dev/null
meas tran four_low avg four_sense from=28u to=30u > /dev/null
meas tran four_high avg four_sense from=48u to=50u > /dev/null
meas tran fifteen_low avg fifteen_sense from=48u to=50u > /dev/null
meas tran fifteen_high avg fifteen_sense from=68u to=70u > /dev/null
let one_10 = one_low + 0.1*(one_high - one_low)
let one_90 = one_low + 0.9*(one_high - one_low)
let four_10 = four_low + 0.1*(four_high - four_low)
let four_90 = four_low + 0.9*(four_high - four_low)
let fifteen_10 = fifteen_low + 0.1*(fifteen_high - fifteen_low)
let fifteen_90 = fifteen_low + 0.9*(fifteen_high - fifteen_low)
meas tran one_r10 when one_sense=one_10 rise=1 from=10u > /dev/null
meas tran one_r90 when one_sense=one_90 rise=1 from=10u > /dev/null
meas tran one_f90 when one_sense=one_90 fall=1 from=90u > /dev/null
meas tran one_f10 when one_sense=one_10 fall=1 from=90u > /dev/null
meas tran four_r10 when four_sense=four_10 rise=1 from=30u > /dev/null
meas tran four_r90 when four_sense=four_90 rise=1 from=30u > /dev/null
meas tran four_f90 when four_sense=four_90 fall=1 from=70u > /dev/null
meas tran four_f10 when four_sense=four_10 fall=1 from=70u > /dev/null
meas tran fifteen_r10 when fifteen_sense=fifteen_10 rise=1 from=50u > /dev/null
meas tran fifteen_r90 when fifteen_sense=fifteen_90 rise=1 from=50u > /dev/null
meas tran fifteen_f90 when fifteen_sense=fifteen_90 fall=1 from=70u > /dev/null
meas tran fifteen_f10 when fifteen_sense=fifteen_10 fall=1 from=70u > /dev/null
let one_rise_us = (one_r90 - one_r10)*1e6
let one_fall_us = (one_f10 - one_f90)*1e6
let four_rise_us = (four_r90 - four_r10)*1e6
let four_fall_us = (four_f10 - four_f90)*1e6
let fifteen_rise_us = (fifteen_r90 - fifteen_r10)*1e6
let fifteen_fall_us = (fifteen_f10 - fifteen_f90)*1e6

* moves of the sinks that stay on, for 15 us after each edge
meas tran bleed_before1 avg bleed_sense from=9u to=10u > /dev/null
meas tran bleed_max1 max bleed_sense from=10u to=25u > /dev/null
meas tran bleed_min1 min bleed_sense from=10u to=25u > /dev/null
meas tran bleed_before2 avg bleed_sense from=29u to=30u > /dev/null
meas tran bleed_max2 max bleed_sense from=30u to=45u > /dev/null
meas tran bleed_min2 min bleed_sense from=30u to=45u > /dev/null
meas tran one_before2 avg one_sense from=29u to=30u > /dev/null
meas tran one_max2 max one_sense from=30u to=45u > /dev/null
meas tran one_min2 min one_sense from=30u to=45u > /dev/null
meas tran bleed_before3 avg bleed_sense from=49u to=50u > /dev/null
meas tran bleed_max3 max bleed_sense from=50u to=65u > /dev/null
meas tran bleed_min3 min bleed_sense from=50u to=65u > /dev/null
meas tran one_before3 avg one_sense from=49u to=50u > /dev/null
meas tran one_max3 max one_sense from=50u to=65u > /dev/null
meas tran one_min3 min one_sense from=50u to=65u > /dev/null
meas tran four_before3 avg four_sense from=49u to=50u > /dev/null
meas tran four_max3 max four_sense from=50u to=65u > /dev/null
meas tran four_min3 min four_sense from=50u to=65u > /dev/null
meas tran bleed_before4 avg bleed_sense from=69u to=70u > /dev/null
meas tran bleed_max4 max bleed_sense from=70u to=85u > /dev/null
meas tran bleed_min4 min bleed_sense from=70u to=85u > /dev/null
meas tran one_before4 avg one_sense from=69u to=70u > /dev/null
meas tran one_max4 max one_sense from=70u to=85u > /dev/null
meas tran one_min4 min one_sense from=70u to=85u > /dev/null
meas tran bleed_before5 avg bleed_sense from=89u to=90u > /dev/null
meas tran bleed_max5 max bleed_sense from=90u to=103u > /dev/null
meas tran bleed_min5 min bleed_sense from=90u to=103u > /dev/null
let moves = vector(16)
let moves[0] = (bleed_max1 - bleed_before1)/bleed_before1
let moves[1] = (bleed_before1 - bleed_min1)/bleed_before1
let moves[2] = (bleed_max2 - bleed_before2)/bleed_before2
let moves[3] = (bleed_before2 - bleed_min2)/bleed_before2
let moves[4] = (one_max2 - one_before2)/one_before2
let moves[5] = (one_before2 - one_min2)/one_before2
let moves[6] = (bleed_max3 - bleed_before3)/bleed_before3
let moves[7] = (bleed_before3 - bleed_min3)/bleed_before3
let moves[8] = (one_max3 - one_before3)/one_before3
let moves[9] = (one_before3 - one_min3)/one_before3
let moves[10] = (four_max3 - four_before3)/four_before3
let moves[11] = (four_before3 - four_min3)/four_before3
let moves[12] = (bleed_max4 - bleed_before4)/bleed_before4
let moves[13] = (bleed_before4 - bleed_min4)/bleed_before4
let moves[14] = (one_max4 - one_before4)/one_before4
let moves[15] = (one_before4 - one_min4)/one_before4
let cross_move_pct = vecmax(moves)*100

* reference pins against the compliance of their sources
let reference_top = max(max(vecmax(v(refb)), vecmax(v(ref1))), max(vecmax(v(ref4)), vecmax(v(ref15))))
let reference_headroom_mv = (v(vin)[0] - reference_top)*1e3

echo "bleed_ma = $&bleed_ma"
echo "one_ma = $&one_ma"
echo "four_ma = $&four_ma"
echo "fifteen_ma = $&fifteen_ma"
echo "one_rise_us = $&one_rise_us"
echo "one_fall_us = $&one_fall_us"
echo "four_rise_us = $&four_rise_us"
echo "four_fall_us = $&four_fall_us"
echo "fifteen_rise_us = $&fifteen_rise_us"
echo "fifteen_fall_us = $&fifteen_fall_us"
echo "cross_move_pct = $&cross_move_pct"
echo "reference_headroom_mv = $&reference_headroom_mv"
.endc

.end

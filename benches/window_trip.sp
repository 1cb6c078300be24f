window comparator trip points through the divider, vout ramped slowly up and down

* supply and bias
vsupply vin 0 {vdd}
ibias vin nbias 1u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* reference through its source impedance
vreference reference_source 0 0.7
rreference reference_source vref 10k

* vout at 1 mV/us: up to 1.05 V, down to 0.75 V, and back to 0.9 V
* the comparator's delay then moves a trip point by well under 0.1%, and a
* trip point anywhere within 16% of 0.9 v still gives a figure
vregulator source 0 pwl(0 0.9 5u 0.9 155u 1.05 455u 0.75 605u 0.9)
rregulator source vout 1

xdivider vout uv_tap fb ov_tap 0 divider
xwindow vin 0 vref uv_tap ov_tap nbias 0 uv ov window

* next stage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xuvload uv_buffered uv vin 0 sg13g2_buf_1
xovload ov_buffered ov vin 0 sg13g2_buf_1

.control
set num_threads=1
save v(vin) v(vout) v(uv) v(ov)
tran 100n 605u 0 100n
let half = v(vin)[0] / 2

meas tran uv_assert_v find v(vout) when v(uv)=half rise=1 > /dev/null
meas tran uv_release_v find v(vout) when v(uv)=half fall=1 > /dev/null
meas tran ov_assert_v find v(vout) when v(ov)=half rise=1 > /dev/null
meas tran ov_release_v find v(vout) when v(ov)=half fall=1 > /dev/null
let uv_trip = (uv_assert_v / 0.9 - 1) * 100
let ov_trip = (ov_assert_v / 0.9 - 1) * 100
let uv_release = (uv_release_v / 0.9 - 1) * 100
let ov_release = (ov_release_v / 0.9 - 1) * 100
echo "uv_trip_pct = $&uv_trip"
echo "ov_trip_pct = $&ov_trip"
echo "uv_release_pct = $&uv_release"
echo "ov_release_pct = $&ov_release"
.endc

.end

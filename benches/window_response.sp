window comparator response to a 20 mV overdrive

* supply and bias
vsupply vin 0 {vdd}
vsense vin vin_window 0
ibias vin nbias 1u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1

* reference through its source impedance
vreference reference_source 0 0.7
rreference reference_source vref 10k

* taps start 60 mV on the safe side, cross 20 mV beyond vref, go 60 mV beyond, then return 20 mV safe
vuv uv_source 0 pwl(0 0.76 2u 0.76 2.01u 0.68 4u 0.68 4.01u 0.64 6u 0.64 6.01u 0.72 8u 0.72)
ruv uv_source uv_tap 100k
vov ov_source 0 pwl(0 0.64 2u 0.64 2.01u 0.72 4u 0.72 4.01u 0.76 6u 0.76 6.01u 0.68 8u 0.68)
rov ov_source ov_tap 100k

xwindow vin_window 0 vref uv_tap ov_tap nbias 0 uv ov window

* next stage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xuvload uv_buffered uv vin 0 sg13g2_buf_1
xovload ov_buffered ov vin 0 sg13g2_buf_1

.control
set num_threads=1
tran 1n 8u
let step_assert = 2.005u
let step_release = 6.005u
let half = v(vin)[0]/2

meas tran uv_assert when v(uv)=half rise=1 from=2u > /dev/null
meas tran uv_release when v(uv)=half fall=1 from=6u > /dev/null
meas tran ov_assert when v(ov)=half rise=1 from=2u > /dev/null
meas tran ov_release when v(ov)=half fall=1 from=6u > /dev/null
meas tran normal_current avg i(vsense) from=1.5u to=2u > /dev/null
meas tran asserted_current avg i(vsense) from=5.5u to=6u > /dev/null

let uv_assert_ns = (uv_assert - step_assert)*1e9
let uv_release_ns = (uv_release - step_release)*1e9
let ov_assert_ns = (ov_assert - step_assert)*1e9
let ov_release_ns = (ov_release - step_release)*1e9
let idle_ua = normal_current*1e6
let tripped_ua = asserted_current*1e6
echo "uv_assert_ns = $&uv_assert_ns"
echo "uv_release_ns = $&uv_release_ns"
echo "ov_assert_ns = $&ov_assert_ns"
echo "ov_release_ns = $&ov_release_ns"
echo "idle_ua = $&idle_ua"
echo "tripped_ua = $&tripped_ua"
.endc

.end

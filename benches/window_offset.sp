trip points of the window comparators, taps ramped slowly through vref
* each tap in turn crosses vref by 20 mv and comes back at 0.2 mv/us, while the other
* tap is parked 50 mv on its safe side. check is low, so the taps pass straight through

* supply, and nbias from a bias unit's diode at 1 ua
vsupply vin 0 {vdd}
ibias vin nbias 1u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=2u ng=1

vreference vref 0 0.7
vcheck check 0 0

* uv_tap swept from 0 to 420 us, ov_tap from 420 to 840 us
vuv uv_tap 0 pwl(0 0.72 20u 0.72 220u 0.68 420u 0.72 430u 0.75 840u 0.75)
vov ov_tap 0 pwl(0 0.65 420u 0.65 440u 0.68 640u 0.72 840u 0.68)

xdut vin 0 vref uv_tap ov_tap nbias check uv ov window

.control
set num_threads=1
save v(vin) v(uv_tap) v(ov_tap) v(uv) v(ov)
tran 200n 840u 0 200n
let half = v(vin)[0] / 2

meas tran uv_assert_v find v(uv_tap) when v(uv)=half rise=1 > /dev/null
meas tran uv_release_v find v(uv_tap) when v(uv)=half fall=1 > /dev/null
meas tran ov_assert_v find v(ov_tap) when v(ov)=half rise=1 > /dev/null
meas tran ov_release_v find v(ov_tap) when v(ov)=half fall=1 > /dev/null
let uv_assert_mv = (uv_assert_v - 0.7) * 1e3
let uv_release_mv = (uv_release_v - 0.7) * 1e3
let ov_assert_mv = (ov_assert_v - 0.7) * 1e3
let ov_release_mv = (ov_release_v - 0.7) * 1e3
let uv_worst = (abs(uv_assert_mv) + abs(uv_release_mv) + abs(abs(uv_assert_mv) - abs(uv_release_mv))) / 2
let ov_worst = (abs(ov_assert_mv) + abs(ov_release_mv) + abs(abs(ov_assert_mv) - abs(ov_release_mv))) / 2
let worst = (uv_worst + ov_worst + abs(uv_worst - ov_worst)) / 2
echo "uv_assert_v = $&uv_assert_v"
echo "uv_release_v = $&uv_release_v"
echo "ov_assert_v = $&ov_assert_v"
echo "ov_release_v = $&ov_release_v"
echo "uv_assert_mv = $&uv_assert_mv"
echo "uv_release_mv = $&uv_release_mv"
echo "ov_assert_mv = $&ov_assert_mv"
echo "ov_release_mv = $&ov_release_mv"
echo "offset_mv = $&worst"
.endc
.end

tap ratios of the drawn divider against its unit counts

xdut vout uv_tap fb ov_tap 0 divider
vregulator vout 0 dc 0.9 ac 1
vsupply vin 0 {vdd}

* next stages, the amplifier input on fb and the comparator inputs on the outer taps
vtail tail 0 0.35
xamplifier vin fb tail 0 sg13_lv_nmos w=10u l=1u ng=2
xundervoltage vin uv_tap tail 0 sg13_lv_nmos w=4u l=1u ng=1
xovervoltage vin ov_tap tail 0 sg13_lv_nmos w=4u l=1u ng=1

.control
set num_threads=1

* ratios at 0.9 v against 114, 105 and 97 of 135 units
op
let uv_error = abs(v(uv_tap) / v(vout) * 135 / 114 - 1) * 100
let fb_error = abs(v(fb) / v(vout) * 135 / 105 - 1) * 100
let ov_error = abs(v(ov_tap) / v(vout) * 135 / 97 - 1) * 100
let worst = max(uv_error, max(fb_error, ov_error))
let current = -i(vregulator) * 1e6
echo "uv_error_pct = $&uv_error"
echo "fb_error_pct = $&fb_error"
echo "ov_error_pct = $&ov_error"
echo "tap_error_pct = $&worst"
echo "divider_ua = $&current"

* fb over vout at 1 and 10 mhz, against its dc value
ac dec 20 1k 100meg
let transfer = abs(v(fb) / v(vout))
let relative = transfer / transfer[0]
meas ac fb_gain_1mhz find relative at=1e6
meas ac fb_gain_10mhz find relative at=1e7
.endc

.end

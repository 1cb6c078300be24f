divider tap ratios, current and window thresholds

.include ../circuits/divider.spice

xdivider vout uv_tap fb ov_tap 0 divider
vsupply vin 0 {vdd}
vregulator source 0 dc 0.9 ac 1
rregulator source vout 1

* next stages, the amplifier input on fb and the comparator inputs on the outer taps
vtail tail 0 0.35
xamplifier vin fb tail 0 sg13_lv_nmos w=10u l=1u ng=2
xundervoltage vin uv_tap tail 0 sg13_lv_nmos w=4u l=1u ng=1
xovervoltage vin ov_tap tail 0 sg13_lv_nmos w=4u l=1u ng=1

.control
set num_threads=1

* ratios and current at 0.9 v
op
let uv_ratio = v(uv_tap) / v(vout)
let fb_ratio = v(fb) / v(vout)
let ov_ratio = v(ov_tap) / v(vout)
let current = -i(vregulator) * 1e6
echo "uv_ratio = $&uv_ratio"
echo "fb_ratio = $&fb_ratio"
echo "ov_ratio = $&ov_ratio"
echo "divider_ua = $&current"

* window thresholds against a 0.7 v reference
dc vregulator 0.7 1.1 0.2m
meas dc vout_uv find v(vout) when v(uv_tap)=0.7 > /dev/null
meas dc vout_ov find v(vout) when v(ov_tap)=0.7 > /dev/null
meas dc vout_fb find v(vout) when v(fb)=0.7 > /dev/null
let uv_pct = (vout_uv / 0.9 - 1) * 100
let ov_pct = (vout_ov / 0.9 - 1) * 100
let regulation = vout_fb
echo "uv_threshold_pct = $&uv_pct"
echo "ov_threshold_pct = $&ov_pct"
echo "vout_regulated_v = $&regulation"

* fb response, for the loop
ac dec 50 10k 1g
let response = v(fb) / v(vout)
let magnitude = abs(response) / abs(response[0])
let phase = ph(response)
meas ac fb_corner when magnitude=0.7071 > /dev/null
meas ac fb_phase find phase at=1.5e6 > /dev/null
let bandwidth = fb_corner / 1e6
let lag = -fb_phase * 180 / pi
echo "fb_bandwidth_mhz = $&bandwidth"
echo "fb_lag_1500khz_deg = $&lag"
.endc

.end

pass device leakage, pull-up and the unbiased gate

.include ../circuits/pass.spice
.include ../circuits/divider.spice

xpass vin gate vout rep pass
vsupply vin 0 {vdd}
vsg vin gate dc 0.03 ac 1
vload vout 0 0.9
vrep rep 0 0.45

* no bias, with the minimum load or the divider alone
xfloating vin gate_floating vout_floating rep_floating pass
rminimum vout_floating 0 9k
xdivider_loaded vout_floating uv_loaded fb_loaded ov_loaded 0 divider
xdiode_loaded rep_floating rep_floating 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
xidle vin gate_idle vout_idle rep_idle pass
xdivider_idle vout_idle uv_idle fb_idle ov_idle 0 divider
xdiode_idle rep_idle rep_idle 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* length sweep at the same width and finger count
.param probe_l = 0.15u
xprobe probe_d probe_g vin vin sg13_lv_pmos w=4400u l={probe_l} ng=880
vprobe_g vin probe_g dc 0.03 ac 1
vprobe_d probe_d 0 0.9

.control
set num_threads=1

* leakage at vsg 30 mv and vsd 0.42 v
op
let leak = i(vload) * 1e6
echo "leak_ua = $&leak"
let drop = (v(vin) - v(gate_floating)) * 1e3
let floating = v(vout_floating)
echo "nobias_gate_drop_mv = $&drop"
echo "nobias_vout_v = $&floating"
let drop = (v(vin) - v(gate_idle)) * 1e3
let idle = v(vout_idle)
echo "nobias_idle_gate_drop_mv = $&drop"
echo "nobias_idle_vout_v = $&idle"
alter vsg dc = 0
op
let leak = i(vload) * 1e6
echo "leak_vsg0_ua = $&leak"

* gate current at the amplifier floor of 0.45 v
let floor = v(vin) - 0.45
set gate_floor = "$&floor"
alter vsg dc = $gate_floor
op
let sink = -i(vsg) * 1e9
echo "gate_sink_na = $&sink"

* replica ratio with rep at 0.45 v
dc vsg 0 1 1m
meas dc vsg_100ua when i(vload)=1e-4 > /dev/null
meas dc vsg_20ma when i(vload)=2e-2 > /dev/null
meas dc rep_100ua find i(vrep) when i(vload)=1e-4 > /dev/null
meas dc rep_1ma find i(vrep) when i(vload)=1e-3 > /dev/null
meas dc rep_20ma find i(vrep) when i(vload)=2e-2 > /dev/null
let ratio_100ua = 1e-4 / rep_100ua
let ratio_1ma = 1e-3 / rep_1ma
let ratio_20ma = 2e-2 / rep_20ma
echo "replica_ratio_100ua = $&ratio_100ua"
echo "replica_ratio_1ma = $&ratio_1ma"
echo "replica_ratio_20ma = $&ratio_20ma"
echo "vsg_100ua_v = $&vsg_100ua"
echo "vsg_20ma_v = $&vsg_20ma"
set gate_low = "$&vsg_100ua"
set gate_high = "$&vsg_20ma"

* gate capacitance with vout held
alter vsg dc = $gate_low
ac lin 1 1meg 1meg
let cgate = abs(imag(i(vsg))) / (2 * pi * 1e6) * 1e12
echo "cgate_100ua_pf = $&cgate"
alter vsg dc = $gate_high
ac lin 1 1meg 1meg
let cgate = abs(imag(i(vsg))) / (2 * pi * 1e6) * 1e12
echo "cgate_20ma_pf = $&cgate"
destroy all

* length sweep
foreach tag 130 140 150 160 180 200 250
  let length = $tag * 1e-9
  alterparam probe_l = $&length
  reset
  alter vprobe_g dc = 0.03
  op
  let leak = i(vprobe_d) * 1e6
  echo "leak_ua_l$tag = $&leak"
  dc vprobe_g 0 1 1m
  meas dc vsg_low when i(vprobe_d)=1e-4 > /dev/null
  meas dc vsg_high when i(vprobe_d)=2e-2 > /dev/null
  set gate_low = "$&vsg_low"
  set gate_high = "$&vsg_high"
  alter vprobe_g dc = $gate_low
  ac lin 1 1meg 1meg
  let cgate = abs(imag(i(vprobe_g))) / (2 * pi * 1e6) * 1e12
  echo "cgate_100ua_pf_l$tag = $&cgate"
  alter vprobe_g dc = $gate_high
  ac lin 1 1meg 1meg
  let cgate = abs(imag(i(vprobe_g))) / (2 * pi * 1e6) * 1e12
  echo "cgate_20ma_pf_l$tag = $&cgate"
  destroy all
end
.endc

.end

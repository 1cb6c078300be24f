replica ratio of the pass cell with both drains at vout

xpass vin gate vout rep pass
vsupply vin 0 {vdd}
vsg vin gate 0.5
vload vout 0 0.9
vrep rep 0 0.9

.control
set num_threads=1

dc vsg 0 1 1m
meas dc rep_100ua find i(vrep) when i(vload)=1e-4
meas dc rep_1ma find i(vrep) when i(vload)=1e-3
meas dc rep_20ma find i(vrep) when i(vload)=2e-2
let ratio_100ua = 1e-4 / rep_100ua
let ratio_1ma = 1e-3 / rep_1ma
let ratio_20ma = 2e-2 / rep_20ma
let worst = 0
foreach ratio ratio_100ua ratio_1ma ratio_20ma
  let error = 100 * abs($ratio / 440 - 1)
  if error > worst
    let worst = error
  end
end
echo "replica_ratio_100ua = $&ratio_100ua"
echo "replica_ratio_1ma = $&ratio_1ma"
echo "replica_ratio_20ma = $&ratio_20ma"
echo "replica_ratio_error_pct = $&worst"
.endc

.end

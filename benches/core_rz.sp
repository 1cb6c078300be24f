nulling resistor of the core against the replica current
* rep takes the replica current that the pass device would give at 0.1 and 20 ma (ratio 300),
* vout is held, and an ac drive on gate sees cc in series with rz into the vout source

vin vin 0 {vdd}
vrefsource vrefsource 0 0.7
rvrefsource vrefsource vref 10k
iiref vin iref 1u
vfb fb 0 0.7
vout vout 0 0.9
vgate gate 0 dc {vdd - 0.45} ac 1
irep vin rep 0
rtest test 0 1k

* test-mode references are off; a resistor gives each its dc path
rrefb refb 0 100k
rref1 ref1 0 100k
rref4 ref4 0 100k
rref15 ref15 0 100k

xdut vin 0 vref iref nbias fb gate rep vout test refb ref1 ref4 ref15 cx core

.control
set num_threads=1

* 0.1 ma
alter irep dc = 0.333e-6
ac lin 1 1meg 1meg
let light = 1 / i(vout)

* 20 ma
alter irep dc = 66.7e-6
ac lin 1 1meg 1meg
let heavy = 1 / i(vout)

let rz_light = real(ac1.light) / 1e3
let rz_heavy = real(heavy) / 1e3
let ratio = rz_light / rz_heavy
let cc = -1 / (2 * pi * 1e6 * imag(heavy)) * 1e12
echo "rz_light_kohm = $&rz_light"
echo "rz_heavy_kohm = $&rz_heavy"
echo "rz_ratio = $&ratio"
echo "cc_pf = $&cc"
.endc
.end

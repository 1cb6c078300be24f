sink currents of the drawn sinks, each leg alone, at vout = 0.9 v

vsupply vin 0 {vdd}
vload vout 0 0.9

* test-mode references, 10 uA each from the bias test branch
irefb vin refb 10u
iref1 vin ref1 10u
iref4 vin ref4 10u
iref15 vin ref15 10u

vbleed bleed 0 0
ven1 en1 0 0
ven4 en4 0 0
ven15 en15 0 0

xsinks vout 0 vin bleed en1 en4 en15 refb ref1 ref4 ref15 sinks

.control
set num_threads=1
* the enables go to the supply of the corner
op
let high = v(vin)
set high = "$&high"

alter ven1 dc = $high
op
let one = -i(vload)
set one = "$&one"
alter ven1 dc = 0

alter ven4 dc = $high
op
let four = -i(vload)
set four = "$&four"
alter ven4 dc = 0

alter ven15 dc = $high
op
let fifteen = -i(vload)
set fifteen = "$&fifteen"

* worst error of the three legs against 1, 4 and 15 mA
let one_ma = $one * 1e3
let four_ma = $four * 1e3
let fifteen_ma = $fifteen * 1e3
let worst = abs(one_ma / 1 - 1)
let four_error = abs(four_ma / 4 - 1)
let fifteen_error = abs(fifteen_ma / 15 - 1)
if four_error > worst
  let worst = four_error
end
if fifteen_error > worst
  let worst = fifteen_error
end
let error_pct = worst * 100
echo "one_ma = $&one_ma"
echo "four_ma = $&four_ma"
echo "fifteen_ma = $&fifteen_ma"
echo "sink_error_pct = $&error_pct"
.endc
.end

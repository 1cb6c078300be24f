power-up with rst_n left open while the tester clocks and sends the key
.include sources.inc
.include ../circuits/gaynor.spice
.include ../circuits/sequencer.spice

* supply ramps in the first 1 us; rst_n is connected to the ip alone
vin vin 0 pwl(0 0 1u {vdd})
xdut vin 0 vout vref iref clk rst_n test_key test_done test_pass fail_step2 fail_step1 fail_step0 gaynor
cload vout 0 100p

* tester clock, 1 kohm and 1 ns edges, rising at 2 us + k 100 ns
vclk clk_source 0 pulse(0 {vdd} 2u 1n 1n 49n 100n)
rclk clk_source clk 1k

* 8'ha5 sent without a break from 2.05 us, one bit on each falling edge
* the pattern starts at the key's second bit, so the key source is low before its delay
vkey key_source 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 500n {vdd} 501n 0
+ 600n 0 601n {vdd} 799n {vdd} 800n 0) r=0 td=2.05u
rkey key_source test_key 1k

* tester probes
cdone test_done 0 1p
cpass test_pass 0 1p
cfail2 fail_step2 0 1p
cfail1 fail_step1 0 1p
cfail0 fail_step0 0 1p

.control
set num_threads=1
* xspice lowers trtol to 1 for the whole circuit; 7 is the default
set xtrtol=7
save v(vin) v(rst_n) v(test_key) v(xdut.test) v(xdut.bleed) v(xdut.en1) v(xdut.en4) v(xdut.en15) v(xdut.check) v(test_done)
tran 10n 16u 0 10n

* highest levels once vin is up
meas tran test_max max v(xdut.test) from=1u > /dev/null
meas tran bleed_max max v(xdut.bleed) from=1u > /dev/null
meas tran en1_max max v(xdut.en1) from=1u > /dev/null
meas tran en4_max max v(xdut.en4) from=1u > /dev/null
meas tran en15_max max v(xdut.en15) from=1u > /dev/null
meas tran check_max max v(xdut.check) from=1u > /dev/null
meas tran done_max max v(test_done) from=1u > /dev/null
meas tran reset_max max v(rst_n) from=1u > /dev/null
let supply = v(vin)[length(time) - 1]
let enable_max = max(max(max(test_max, bleed_max), max(en1_max, en4_max)), max(en15_max, check_max))
let enable_pct = enable_max / supply * 100
let done_pct = done_max / supply * 100
echo "enable_max_v = $&enable_max"
echo "enable_max_pct = $&enable_pct"
echo "test_done_max_v = $&done_max"
echo "test_done_max_pct = $&done_pct"
echo "open_reset_v = $&reset_max"
.endc
.end

sequencer co-simulation smoke test

.include ../../circuits/sequencer.spice

.param glitch=0

* supply
vvin vin 0 {vdd}

* tester: clock rises at 50 ns, key and reset change on falling edges
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k

* three idle clocks after reset, then 8'hA5 msb first
vkey key_source 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 900n {vdd} 901n 0
+ 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0)
rkey key_source test_key 1k

* window comparator stand-ins: out of the window until 3 us, then inside
* glitch=1 adds an ov pulse in step 3, which starts at 25.55 us
* both follow check, as the swapped taps make the comparators assert
vuv uv_window 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
buv uv_source 0 v=max(v(uv_window), v(check))
ruv uv_source uv 10k
vov ov_window 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 27u 0 27.01u {vdd*glitch} 28u {vdd*glitch} 28.01u 0)
bov ov_source 0 v=max(v(ov_window), v(check))
rov ov_source ov 10k

xseq vin 0 clk rst_n test_key uv ov test bleed en1 en4 en15 check test_done test_pass fail_step2 fail_step1 fail_step0 sequencer

* loads: a switch gate on each enable, a tester probe on each pin
ctest test 0 5f
cbleed bleed 0 5f
cen1 en1 0 5f
cen4 en4 0 5f
cen15 en15 0 5f
ccheck check 0 15f
cdone test_done 0 1p
cpass test_pass 0 1p
cfail2 fail_step2 0 1p
cfail1 fail_step1 0 1p
cfail0 fail_step0 0 1p

.control
set num_threads=1
* restore the default trtol of 7, which xspice drops to 1 for the whole
* circuit and so doubles the run time
set xtrtol=7
save v(vin) v(test_done) v(test_pass) v(fail_step2) v(fail_step1) v(fail_step0)
tran 20n 48.7u
let last = length(time) - 1
let half = v(vin)[last] / 2
let done = v(test_done)[last] gt half
let pass = v(test_pass)[last] gt half
let step = 4 * (v(fail_step2)[last] gt half) + 2 * (v(fail_step1)[last] gt half) + (v(fail_step0)[last] gt half)
echo "test_done = $&done"
echo "test_pass = $&pass"
echo "fail_step = $&step"

* reset forgets the save list
alterparam glitch=1
reset
save v(vin) v(test_done) v(test_pass) v(fail_step2) v(fail_step1) v(fail_step0)
tran 20n 48.7u
let last = length(time) - 1
let half = v(vin)[last] / 2
let done = v(test_done)[last] gt half
let pass = v(test_pass)[last] gt half
let step = 4 * (v(fail_step2)[last] gt half) + 2 * (v(fail_step1)[last] gt half) + (v(fail_step0)[last] gt half)
echo "glitch_test_done = $&done"
echo "glitch_test_pass = $&pass"
echo "glitch_fail_step = $&step"
.endc

.end

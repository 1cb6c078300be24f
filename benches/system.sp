whole circuit with the sequencer: power-up, key, settle, four sink steps, window check, result
.include sources.inc
.include ../circuits/gaynor.spice
.include ../circuits/sequencer.spice

* supply ramps at 2 us; the tester starts clocking at 5 us
vin vin 0 pwl(0 0 2u 0 3u {vdd})
xdut vin 0 vout vref iref clk rst_n test_key test_done test_pass fail_step2 fail_step1 fail_step0 gaynor
cload vout 0 100p

* tester pins, 1 kohm and 1 ns edges; clock rises at 5 us + k 100 ns
vclk clk_source 0 pulse(0 {vdd} 5u 1n 1n 49n 100n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 20.05u 0 20.051u {vdd})
rrst rst_source rst_n 1k

* three idle clocks after reset, then 8'ha5 msb first, each bit launched on a falling edge
vkey key_source 0 pwl(0 0 20.35u 0 20.351u {vdd} 20.45u {vdd} 20.451u 0 20.55u 0 20.551u {vdd}
+ 20.65u {vdd} 20.651u 0 20.85u 0 20.851u {vdd} 20.95u {vdd} 20.951u 0 21.05u 0 21.051u {vdd}
+ 21.15u {vdd} 21.151u 0)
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
save v(vin) i(vin) v(xdut.en1) v(xdut.en4) v(xdut.en15) v(xdut.check) v(xdut.uv) v(xdut.ov) v(test_done) v(test_pass) v(fail_step2) v(fail_step1) v(fail_step0) v(vout)
tran 10n 74u 0 10n
wrdata system.txt v(vin) i(vin) v(xdut.en1) v(xdut.en4) v(xdut.en15) v(xdut.check) v(xdut.uv) v(xdut.ov) v(test_done) v(test_pass) v(fail_step2) v(fail_step1) v(fail_step0) v(vout)
echo "raw_result_time = 68e-6"
* the sequencer samples the flags from 700 ns after check rises
echo "raw_check_settle = 0.7e-6"
echo "raw_after_window = 6e-6"
.endc
.end

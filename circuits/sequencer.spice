* test sequencer, rtl in d_cosim between kit cells

.subckt sequencer vin gnd clk rst_n test_key uv ov test bleed en1 en4 en15 check test_done test_pass fail_step2 fail_step1 fail_step0

* open-pin reset
xrst_pulldown rst_n vin gnd gnd sg13_lv_nmos w=0.15u l=10u $ long, so a pin driven high sinks only 1.9 to 2.6 uA, under 3 mV across the tester's 1 kohm

* input cells
xin_clk clk_cell clk vin gnd sg13g2_buf_1 $ one unit load on the tester clock
xin_rst rst_n_cell rst_n vin gnd sg13g2_buf_1 $ one unit load on the pin
xin_key test_key_cell test_key vin gnd sg13g2_buf_1 $ one unit load on the pin
xin_uv uv_cell uv vin gnd sg13g2_buf_1 $ light load on the comparator output
xin_ov ov_cell ov vin gnd sg13g2_buf_1 $ light load on the comparator output

* co-simulation interface
* the input cells carry the real delay, so the bridges add next to nothing
ainputs [clk_cell rst_n_cell test_key_cell uv_cell ov_cell] [clk_bit rst_n_bit test_key_bit uv_bit ov_bit] pin_sense
.model pin_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* delay is about the clock to output of the kit's reset flop at typ
acore [clk_bit rst_n_bit test_key_bit uv_bit ov_bit]
+ [test_bit bleed_bit en1_bit en4_bit en15_bit check_bit test_done_bit test_pass_bit fail_step2_bit fail_step1_bit fail_step0_bit]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=200p

aoutputs [test_bit bleed_bit en1_bit en4_bit en15_bit check_bit test_done_bit test_pass_bit fail_step2_bit fail_step1_bit fail_step0_bit]
+ [test_drive bleed_drive en1_drive en4_drive en15_drive check_drive test_done_drive test_pass_drive fail_step2_drive fail_step1_drive fail_step0_drive]
+ pin_drive
.model pin_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

* internal enables
xout_test test test_drive vin gnd sg13g2_buf_1 $ drives one switch gate in bias
xout_bleed bleed bleed_drive vin gnd sg13g2_buf_1 $ drives one switch gate
xout_en1 en1 en1_drive vin gnd sg13g2_buf_1 $ drives one switch gate in sinks
xout_en4 en4 en4_drive vin gnd sg13g2_buf_1 $ drives one switch gate in sinks
xout_en15 en15 en15_drive vin gnd sg13g2_buf_1 $ drives one switch gate in sinks
xout_check check check_drive vin gnd sg13g2_buf_1 $ drives four switch gates and an inverter in window

* tester pins
xout_done test_done test_done_drive vin gnd sg13g2_buf_2 $ double drive for a 1 pf probe
xout_pass test_pass test_pass_drive vin gnd sg13g2_buf_2 $ double drive for a 1 pf probe
xout_fail2 fail_step2 fail_step2_drive vin gnd sg13g2_buf_2 $ double drive for a 1 pf probe
xout_fail1 fail_step1 fail_step1_drive vin gnd sg13g2_buf_2 $ double drive for a 1 pf probe
xout_fail0 fail_step0 fail_step0_drive vin gnd sg13g2_buf_2 $ double drive for a 1 pf probe

.ends

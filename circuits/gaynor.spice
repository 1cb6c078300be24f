* gaynor top level: wires the leaf cells only

* analog regulator with the feedback node split for the tian probe
* fb_div is the divider tap and fb_ea the amplifier input; regulator ties them together
.subckt regulator_split vin gnd vout vref iref test bleed en1 en4 en15 check uv ov fb_div fb_ea
xcore vin gnd vref iref nbias fb_ea gate rep vout test refb ref1 ref4 ref15 cx core
xpass vin gate drain rep pass
xdivider vout uv_tap fb_div ov_tap gnd divider
xwindow vin gnd vref uv_tap ov_tap nbias check uv ov window
xsinks sink_top gnd_sinks vin bleed en1 en4 en15 refb ref1 ref4 ref15 sinks

* output path estimates
* the pass array and the sinks each reach the vout and gnd pins over about 300 um of
* topmetal1 20 um wide (15 squares at 18 mohm); the divider's ends sit at the pins, so the loop regulates the load point
rdrain_line drain vout 0.27
rsink_line sink_top vout 0.27
rsink_ground gnd_sinks gnd 0.27

* wire load estimates
* gate runs 150 um along the pass array, vout 300 um to the sinks and the load, the rest under 100 um
cwgate gate gnd 30f
cwvout vout gnd 60f
cwfb fb_ea gnd 8f
cwrep rep gnd 10f
cwuv uv_tap gnd 8f
cwov ov_tap gnd 8f
cwref vref gnd 15f
cwcheck check gnd 10f
.ends regulator_split

* the benches of normal operation hold the window check off
.subckt regulator vin gnd vout vref iref test bleed en1 en4 en15 uv ov
xsplit vin gnd vout vref iref test bleed en1 en4 en15 gnd uv ov fb fb regulator_split
.ends regulator

* whole ip with the test sequencer
.subckt gaynor vin gnd vout vref iref clk rst_n test_key test_done test_pass fail_step2 fail_step1 fail_step0
xregulator vin gnd vout vref iref test bleed en1 en4 en15 check uv ov fb fb regulator_split
xsequencer vin gnd clk rst_n test_key uv ov test bleed en1 en4 en15 check test_done test_pass fail_step2 fail_step1 fail_step0 sequencer
.ends gaynor

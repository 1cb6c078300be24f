* gaynor top level: wires the leaf cells only

* analog regulator with the feedback node split for the tian probe
* fb_div is the divider tap and fb_ea the amplifier input; regulator ties them together
.subckt regulator_split vin gnd vout vref iref test bleed en1 en4 en15 check uv ov fb_div fb_ea
xcore vin gnd vref iref nbias fb_ea gate rep vout test refb ref1 ref4 ref15 cx core
xpass source gate drain rep pass
xdivider vout uv_tap fb_div ov_tap gnd divider
xwindow vin gnd vref uv_tap ov_tap nbias check uv ov window
xsinks sink_top gnd_sinks vin bleed en1 en4 en15 refb ref1 ref4 ref15 sinks

* output path, from the drawn straps and the via resistances of the kit's technology lef
* each side of the pass array: 24 via stacks to topmetal1 (12 cuts each of via2 to via4 at 20 ohm, 4 of
* topvia1 at 4 ohm: 6 ohm a stack) give 0.25 ohm; three 3 um topmetal1 columns, about 30 um on average
* from a row to the bus at 21 mohm/sq, 0.07 ohm; two via1 cuts on each of 440 strips, 0.02 ohm
* the vout pin is the 10 um bus under the pass array, where the divider taps it 6 um away; the sinks reach
* it over five stacks of four topvia1 cuts (0.2 ohm), 131 um of a 20 um topmetal1 strap (0.14 ohm) and
* 322 um of the bus (0.68 ohm); their gnd over five stacks to topmetal2 (1.55 ohm each, 0.31 ohm) and
* 71 um of a 20 um topmetal2 strap at 14.5 mohm/sq (0.05 ohm) onto the gnd pin's bus
rsource_line vin source 0.34
rdrain_line drain vout 0.35
rsink_line sink_top vout 1.02
rsink_ground gnd_sinks gnd 0.36

* wiring of the drawn assembly
* each net's capacitance in the extracted regulator less that of the leaves' own extractions (make
* layout, build/magic), coupling to other nets included and put to gnd
cwgate gate gnd 3f
cwvout vout gnd 160f
cwfb fb_div gnd 18f
cwrep rep gnd 11f
cwuv uv_tap gnd 7f
cwov ov_tap gnd 8f
cwref vref gnd 44f
cwbias nbias gnd 44f
cwcheck check gnd 66f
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

.subckt window vin gnd vref uv_tap ov_tap nbias check uv ov

* under-voltage, uv high while uv_plus < vref
xuv vin gnd uv_plus vref nbias uv window_half

* over-voltage, ov high while ov_minus > vref
xov vin gnd vref ov_minus nbias ov window_half

* window check
* check high swaps the taps, so at 0.9 v both comparators see about 55 mv beyond vref and assert.
* the taps sit at 0.65 to 0.76 v, where the pmos carries the switch; at ss, -20 c one 2 um finger
* is 13 kohm at most, a fifth of the smaller tap's 58 kohm. the switches add under 10 ff to the
* comparator's 170 to 480 ff input, so their charge moves a tap by a few mv at most.
xcheckn check_b check gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum size, check_b drives four switch gates
xcheckp check_b check vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1
xuvnormalp uv_tap check uv_plus vin sg13_lv_pmos w=2u l=0.13u ng=1
xuvnormaln uv_tap check_b uv_plus gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes the taps below 0.5 v during power-up
xuvswapp ov_tap check_b uv_plus vin sg13_lv_pmos w=2u l=0.13u ng=1
xuvswapn ov_tap check uv_plus gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xovnormalp ov_tap check ov_minus vin sg13_lv_pmos w=2u l=0.13u ng=1
xovnormaln ov_tap check_b ov_minus gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xovswapp uv_tap check_b ov_minus vin sg13_lv_pmos w=2u l=0.13u ng=1
xovswapn uv_tap check ov_minus gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends window

* out is high while plus is below minus, and plus drives the diode side of the mirror
.subckt window_half vin gnd plus minus nbias out

* input stage, 2 uA tail
xtail tail nbias gnd gnd sg13_lv_nmos w=4u l=2u ng=2 $ two bias units
xinp mirror plus tail gnd sg13_lv_nmos w=32u l=4u ng=8 $ 128 um2 each for about 0.5 mV offset sigma
xinm stage minus tail gnd sg13_lv_nmos w=32u l=4u ng=8
xloadp mirror mirror vin vin sg13_lv_pmos w=4u l=4u ng=2 $ long load keeps its offset share small
xloadm stage mirror vin vin sg13_lv_pmos w=4u l=4u ng=2

* gain stage, 1 uA pull-down, off while out is low
xgain rail stage vin vin sg13_lv_pmos w=2u l=2u ng=1 $ load geometry, so stage rests at the mirror voltage when it trips
xsink rail nbias gnd gnd sg13_lv_nmos w=2u l=2u ng=1 $ one bias unit

* output buffer
xbufn1 railb rail gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufp1 railb rail vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufn2 out railb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufp2 out railb vin vin sg13_lv_pmos w=1u l=0.13u ng=1

.ends window_half

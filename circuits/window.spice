.subckt window vin gnd vref uv_tap ov_tap nbias uv ov

* under-voltage, uv high while uv_tap < vref
xuv vin gnd uv_tap vref nbias uv window_half

* over-voltage, ov high while ov_tap > vref
xov vin gnd vref ov_tap nbias ov window_half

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
cwire out gnd 5f $ wire load estimate

.ends window_half

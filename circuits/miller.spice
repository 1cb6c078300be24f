* miller network: cc in series with the adaptive nulling pmos mz, and the tracking diode md
.subckt miller vout gate rep gnd nbias cx

* compensation capacitor, two plates
* 5.5 pf is the least that holds 55 degrees in every loop-gain case at the three corners
xcc1 gate cx cap_cmim w=42.8u l=42.8u
xcc2 gate cx cap_cmim w=42.8u l=42.8u

* nulling resistor
* mz in triode at md's gate voltage gives rz of about (w/l)md / (w/l)mz / gm of md. three fingers
* put the zero near the output pole at 0.1 ma and 100 pf (rz 6.5 kohm) and give 1.1 kohm at 20 ma
xmz cx rzg vout vout sg13_lv_pmos w=15u l=0.15u ng=3

* tracking diode
xmd rzg rzg vout vout sg13_lv_pmos w=10u l=0.15u ng=2       ; two fingers of the pass device, like the replica

* replica current mirror
xmn1 rep rep gnd gnd sg13_lv_nmos w=4u l=1u
xmn2 rzg rep gnd gnd sg13_lv_nmos w=4u l=1u

* floor current
* without it md and mz turn off at no load, rz rises to megohms and the loop oscillates.
* the 4 ua also loads vout, which triples the pass current at no load and lifts the output pole
xmf rzg nbias gnd gnd sg13_lv_nmos w=8u l=2u ng=4    ; four bias units

.ends miller

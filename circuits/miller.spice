* miller network: cc in series with the adaptive nulling pmos mz and its parallel resistor, and the tracking diode md
.subckt miller vout gate rep mirror gnd cx

* compensation capacitor, two plates
* 10 pf with the adaptive tail gives a unity-gain frequency of 10 to 13 mhz at 20 ma
xcc1 gate cx cap_cmim w=57.7u l=57.7u
xcc2 gate cx cap_cmim w=57.7u l=57.7u

* nulling resistor
* mz in triode at md's gate voltage gives rz of about (w/l)md / (w/l)mz / gm of md, which falls
* as the load rises. rz1 sets the zero at no load, where md carries only the divider's replica and mz conducts little
xmz cx rzg vout vout sg13_lv_pmos w=150u l=0.15u ng=30   ; 15 times md, small rz at 20 ma, clear of the pole it forms with the pass gate
xrz1 cx vout gnd rhigh w=0.5u l=16.8u                  ; about 53 kohm, the zero near the output pole at no load

* tracking diode
xmd rzg rzg vout vout sg13_lv_pmos w=10u l=0.15u ng=2       ; two fingers of the pass device, like the replica

* replica current mirror
* md carries the replica's current alone, 0.6 ua at 0.1 ma to 54 ua at 20 ma
xmn1 mirror mirror gnd gnd sg13_lv_nmos w=4u l=1u
xmn2 rzg mirror gnd gnd sg13_lv_nmos w=4u l=1u

* replica bound
* in dropout the replica sees 0.6 v more vsd than the pass device and its current, with the adaptive tail,
* rises to about 1 ma, which starves the input pair while vin ramps. this drops 0.2 v at 54 ua and holds
* the replica near 90 ua once vin is below about 1 v
xrbound rep mirror gnd rppd w=1u l=15u

.ends miller

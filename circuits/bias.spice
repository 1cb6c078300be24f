* bias: iref diode, cascode bias current for the ea, and the sink reference branch for test mode
.subckt bias vin gnd iref nbias test pbias refb ref1 ref4 ref15

* reference diode with its cascode
* nbias is the gate of the unit device, shared by the ea tail and the window comparators;
* the cascode on top gives the test branch a gate voltage that holds its mirror at the diode's vds
xmd nbias nbias gnd gnd sg13_lv_nmos w=2u l=2u     ; unit device, 1 uA
xmdc iref iref nbias gnd sg13_lv_nmos w=2u l=2u

* pmos bias for the ea cascode
xmn pbias nbias gnd gnd sg13_lv_nmos w=4u l=2u ng=2   ; 2 uA
xmp pbias pbias vin vin sg13_lv_pmos w=2u l=2u

* test branch
* draws nothing unless test is high; the pull-up holds ptest at vin so every copy is off
* without the cascode the copy followed vin through the kit's low nmos early voltage, 10 to 12.7 uA
xmt tn nbias gnd gnd sg13_lv_nmos w=20u l=2u ng=10    ; 10 uA
xmtc tc iref tn gnd sg13_lv_nmos w=20u l=2u ng=10
xms ptest test tc gnd sg13_lv_nmos w=4u l=0.13u
xmtp ptest ptest vin vin sg13_lv_pmos w=16u l=2u ng=4   ; wide, so tc keeps the cascode in saturation at 1.1 v
xmpu ptest test vin vin sg13_lv_pmos w=1u l=0.13u

* sink references, 10 uA each
xmrb refb ptest vin vin sg13_lv_pmos w=16u l=2u ng=4
xmr1 ref1 ptest vin vin sg13_lv_pmos w=16u l=2u ng=4
xmr4 ref4 ptest vin vin sg13_lv_pmos w=16u l=2u ng=4
xmr15 ref15 ptest vin vin sg13_lv_pmos w=16u l=2u ng=4
.ends bias

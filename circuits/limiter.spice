* overshoot limiter: a discharge device on vout, fired by an ac-coupled gain stage
.subckt limiter vin gnd vout pbias mirror

* a release to no load ends with the pass device in weak inversion, where the loop cannot lift the
* gate as fast as the load falls, and at 0 pf vout rises 100 mv in 10 ns. the gain stage fires on
* the slow rise before that spike and the dump then holds for about a microsecond, while the loop
* catches up. a dump that followed vout directly rang against the output's few pf.

* bias
* the stacked diode holds the gain device's drain at the diode's vds through the cascode; with its
* drain at vin the gain device carried 1.5 times the diode's current, and the trip fell to 7 mv at
* fast, where a 3.5 sigma offset would have held the dump on and, through the arm, latched it
xlsource vb2 pbias vin vin sg13_lv_pmos w=0.5u l=8u    ; 0.15 uA, a sixteenth of the cascode bias diode
xldiode vb vb gnd gnd sg13_lv_nmos w=2u l=4u           ; same geometry as the gain device, 8 um2 for 2 mv of offset
xlstack vb2 vb2 vb gnd sg13_lv_nmos w=2u l=4u          ; same as the cascode
xlload sense pbias vin vin sg13_lv_pmos w=0.7u l=8u    ; 1.4 times the diode current, a trip of 12 mv at every corner

* coupling
* 0.6 us with the capacitor; a longer one held the dump on through start-up
xlres vb kick gnd rhigh w=0.5u l=300u                  ; about 1 mohm
xlcap vout kick cap_cmim w=20u l=20u                   ; 0.6 pf, ten times the gain device's gate

* gain stage
xlgain mid kick armed gnd sg13_lv_nmos w=2u l=4u
xlcascode sense vb2 mid gnd sg13_lv_nmos w=2u l=4u

* arm
* the gain stage can pull sense down only while the replica says the pass device carries a few ma.
* a 0.1 ma step at no load then cannot fire the dump, whose release rang there. half this width let
* the release at slow pass 140 mv, twice it fired on the no-load step
xlarm armed mirror gnd gnd sg13_lv_nmos w=6u l=0.5u    ; half the gate area of a 1 um length, which slowed the adaptive tail

* driver
xlattack fire sense vin vin sg13_lv_pmos w=1u l=0.13u   ; charges the hold in about 3 ns
xldecay fire vb gnd gnd sg13_lv_nmos w=2u l=4u          ; copy of the diode, 0.15 uA
xlhold fire gnd cap_cmim w=13u l=13u                    ; 0.25 pf, the dump fades over about 1.5 us

* dump
xldump vout fire gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1 ; 2 to 4 ma with fire at vin
.ends limiter

.subckt sinks vout gnd vin bleed en1 en4 en15 refb ref1 ref4 ref15

* each sink mirrors one 1u/0.5u finger at 10 uA over 15 kohm of degeneration, so the
* resistor ratio sets the current. sink resistors are 3% narrower than the exact ratio
* to cancel the extra current that the higher drain voltage gives.

* bleed, 0.1 mA, switched hard
xbleed_invn bleed_b bleed gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xbleed_invp bleed_b bleed vin vin sg13_lv_pmos w=0.6u l=0.13u
xbleed_ref refb refb bleed_refsource gnd sg13_lv_nmos w=1u l=0.5u ng=1
xbleed_r1 bleed_refsource bleed_r1 gnd rppd w=1u l=5.5u $ ten 1.5 kohm units, 0.15 V
xbleed_r2 bleed_r1 bleed_r2 gnd rppd w=1u l=5.5u
xbleed_r3 bleed_r2 bleed_r3 gnd rppd w=1u l=5.5u
xbleed_r4 bleed_r3 bleed_r4 gnd rppd w=1u l=5.5u
xbleed_r5 bleed_r4 bleed_r5 gnd rppd w=1u l=5.5u
xbleed_r6 bleed_r5 bleed_r6 gnd rppd w=1u l=5.5u
xbleed_r7 bleed_r6 bleed_r7 gnd rppd w=1u l=5.5u
xbleed_r8 bleed_r7 bleed_r8 gnd rppd w=1u l=5.5u
xbleed_r9 bleed_r8 bleed_r9 gnd rppd w=1u l=5.5u
xbleed_r10 bleed_r9 gnd gnd rppd w=1u l=5.5u
xbleed_passn refb bleed bleed_gate gnd sg13_lv_nmos w=1u l=0.13u
xbleed_passp refb bleed_b bleed_gate vin sg13_lv_pmos w=1u l=0.13u
xbleed_off bleed_gate bleed_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xbleed_sink vout bleed_gate bleed_sinksource gnd sg13_lv_nmos w=10u l=0.5u ng=10 $ 10 fingers
xbleed_rs bleed_sinksource gnd gnd rppd w=0.97u l=5.5u $ one unit

* 1 mA
* on disable the gate discharges through the rise resistor and a fall resistor into a replica of
* the reference finger that carries no current of its own, so the fall mirrors the rise and
* needs neither the reference nor test. if test falls first, the gate discharges the same way
* into its own unfed reference until the enable falls. once the replica's current has nearly
* stopped, the park switch shorts the replica, so the rest of the charge leaves through both
* resistors without a step and the idle gate is held at gnd.
xone_invn one_b en1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xone_invp one_b en1 vin vin sg13_lv_pmos w=0.6u l=0.13u
xone_ref ref1 ref1 one_refsource gnd sg13_lv_nmos w=1u l=0.5u ng=1
xone_r1 one_refsource one_r1 gnd rppd w=1u l=5.5u
xone_r2 one_r1 one_r2 gnd rppd w=1u l=5.5u
xone_r3 one_r2 one_r3 gnd rppd w=1u l=5.5u
xone_r4 one_r3 one_r4 gnd rppd w=1u l=5.5u
xone_r5 one_r4 one_r5 gnd rppd w=1u l=5.5u
xone_r6 one_r5 one_r6 gnd rppd w=1u l=5.5u
xone_r7 one_r6 one_r7 gnd rppd w=1u l=5.5u
xone_r8 one_r7 one_r8 gnd rppd w=1u l=5.5u
xone_r9 one_r8 one_r9 gnd rppd w=1u l=5.5u
xone_r10 one_r9 gnd gnd rppd w=1u l=5.5u
xone_passn ref1 en1 one_drive gnd sg13_lv_nmos w=1u l=0.13u
xone_passp ref1 one_b one_drive vin sg13_lv_pmos w=1u l=0.13u
xone_rise one_drive one_gate gnd rppd w=0.5u l=486u $ 250 kohm rise
xone_off one_drive one_b one_fall gnd sg13_lv_nmos w=0.5u l=0.13u
xone_fallr one_fall one_replica gnd rppd w=0.5u l=140u $ about 72 kohm, brings the fall near the rise at every corner
xone_replica one_replica one_replica gnd gnd sg13_lv_nmos w=1u l=0.5u $ the reference finger, so the gate settles where the sink stops
xone_sense one_park one_replica gnd gnd sg13_lv_nmos w=4u l=0.5u ng=4 $ four replicas, so the park waits until about 5% of the sink is left
xone_parkoff one_park en1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum, it holds the park off while enabled
xone_parkload one_park gnd one_b vin sg13_lv_pmos w=0.15u l=10u $ long, so a trickle into the replica still holds the park off
xone_park one_replica one_park gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ minimum, it holds an idle gate through both resistors
xone_cap gnd one_gate gnd gnd sg13_lv_nmos w=17.5u l=17.5u ng=1 $ gate capacitor for a 2.5 us edge
xone_sink vout one_gate one_sinksource gnd sg13_lv_nmos w=100u l=0.5u ng=100 $ 100 fingers
xone_rs one_sinksource gnd gnd rppd w=9.7u l=5.5u $ ten units wide

* 4 mA
xfour_invn four_b en4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xfour_invp four_b en4 vin vin sg13_lv_pmos w=0.6u l=0.13u
xfour_ref ref4 ref4 four_refsource gnd sg13_lv_nmos w=1u l=0.5u ng=1
xfour_r1 four_refsource four_r1 gnd rppd w=1u l=5.5u
xfour_r2 four_r1 four_r2 gnd rppd w=1u l=5.5u
xfour_r3 four_r2 four_r3 gnd rppd w=1u l=5.5u
xfour_r4 four_r3 four_r4 gnd rppd w=1u l=5.5u
xfour_r5 four_r4 four_r5 gnd rppd w=1u l=5.5u
xfour_r6 four_r5 four_r6 gnd rppd w=1u l=5.5u
xfour_r7 four_r6 four_r7 gnd rppd w=1u l=5.5u
xfour_r8 four_r7 four_r8 gnd rppd w=1u l=5.5u
xfour_r9 four_r8 four_r9 gnd rppd w=1u l=5.5u
xfour_r10 four_r9 gnd gnd rppd w=1u l=5.5u
xfour_passn ref4 en4 four_drive gnd sg13_lv_nmos w=1u l=0.13u
xfour_passp ref4 four_b four_drive vin sg13_lv_pmos w=1u l=0.13u
xfour_rise four_drive four_gate gnd rppd w=0.5u l=486u
xfour_off four_drive four_b four_fall gnd sg13_lv_nmos w=0.5u l=0.13u
xfour_fallr four_fall four_replica gnd rppd w=0.5u l=140u $ about 72 kohm, brings the fall near the rise at every corner
xfour_replica four_replica four_replica gnd gnd sg13_lv_nmos w=1u l=0.5u $ the reference finger, so the gate settles where the sink stops
xfour_sense four_park four_replica gnd gnd sg13_lv_nmos w=4u l=0.5u ng=4 $ four replicas, so the park waits until about 5% of the sink is left
xfour_parkoff four_park en4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum, it holds the park off while enabled
xfour_parkload four_park gnd four_b vin sg13_lv_pmos w=0.15u l=10u $ long, so a trickle into the replica still holds the park off
xfour_park four_replica four_park gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ minimum, it holds an idle gate through both resistors
xfour_cap gnd four_gate gnd gnd sg13_lv_nmos w=15.7u l=15.7u ng=1 $ less added, the sink gate is larger
xfour_sink vout four_gate four_sinksource gnd sg13_lv_nmos w=400u l=0.5u ng=400 $ 400 fingers
xfour_rs four_sinksource gnd gnd rppd w=38.8u l=5.5u $ 40 units wide

* 15 mA
xfifteen_invn fifteen_b en15 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xfifteen_invp fifteen_b en15 vin vin sg13_lv_pmos w=0.6u l=0.13u
xfifteen_ref ref15 ref15 fifteen_refsource gnd sg13_lv_nmos w=1u l=0.5u ng=1
xfifteen_r1 fifteen_refsource fifteen_r1 gnd rppd w=1u l=5.5u
xfifteen_r2 fifteen_r1 fifteen_r2 gnd rppd w=1u l=5.5u
xfifteen_r3 fifteen_r2 fifteen_r3 gnd rppd w=1u l=5.5u
xfifteen_r4 fifteen_r3 fifteen_r4 gnd rppd w=1u l=5.5u
xfifteen_r5 fifteen_r4 fifteen_r5 gnd rppd w=1u l=5.5u
xfifteen_r6 fifteen_r5 fifteen_r6 gnd rppd w=1u l=5.5u
xfifteen_r7 fifteen_r6 fifteen_r7 gnd rppd w=1u l=5.5u
xfifteen_r8 fifteen_r7 fifteen_r8 gnd rppd w=1u l=5.5u
xfifteen_r9 fifteen_r8 fifteen_r9 gnd rppd w=1u l=5.5u
xfifteen_r10 fifteen_r9 gnd gnd rppd w=1u l=5.5u
xfifteen_passn ref15 en15 fifteen_drive gnd sg13_lv_nmos w=1u l=0.13u
xfifteen_passp ref15 fifteen_b fifteen_drive vin sg13_lv_pmos w=1u l=0.13u
xfifteen_rise fifteen_drive fifteen_gate gnd rppd w=0.5u l=486u
xfifteen_off fifteen_drive fifteen_b fifteen_fall gnd sg13_lv_nmos w=0.5u l=0.13u
xfifteen_fallr fifteen_fall fifteen_replica gnd rppd w=0.5u l=140u $ about 72 kohm, brings the fall near the rise at every corner
xfifteen_replica fifteen_replica fifteen_replica gnd gnd sg13_lv_nmos w=1u l=0.5u $ the reference finger, so the gate settles where the sink stops
xfifteen_sense fifteen_park fifteen_replica gnd gnd sg13_lv_nmos w=4u l=0.5u ng=4 $ four replicas, so the park waits until about 5% of the sink is left
xfifteen_parkoff fifteen_park en15 gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ minimum, it holds the park off while enabled
xfifteen_parkload fifteen_park gnd fifteen_b vin sg13_lv_pmos w=0.15u l=10u $ long, so a trickle into the replica still holds the park off
xfifteen_park fifteen_replica fifteen_park gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ minimum, it holds an idle gate through both resistors
xfifteen_cap gnd fifteen_gate gnd gnd sg13_lv_nmos w=6u l=6u ng=1 $ trim only, the sink gate does most
xfifteen_sink vout fifteen_gate fifteen_sinksource gnd sg13_lv_nmos w=1500u l=0.5u ng=1500 $ 1500 fingers
xfifteen_rs fifteen_sinksource gnd gnd rppd w=145.5u l=5.5u $ 150 units wide

.ends sinks

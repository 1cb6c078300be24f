# Design failures

Each entry gives the symptom, its cause and the fix that was taken.

## Error amplifier

**Load regulation of 1.2 mV/mA at the fast corner.** The plain five-transistor amplifier gave a gain of only 25 to 40 between the 0.1 mA and the 20 mA gate voltages, so vout moved 24 mV over the load range at ff, 85 C and 11 mV at tt. The kit's lv NMOS has an Early voltage of 4 to 7 V that hardly grows with length (3 to 10 um), so neither a longer pair nor a higher gm/Id helped. Fix: an NMOS cascode on each side of the pair, biased from a starved diode that sits on the tail node, and a wide PMOS mirror that stays saturated up to vin minus 0.12 V. The amplifier is therefore a cascoded NMOS-input stage with a simple mirror load, not a five-transistor stage. Load regulation is now 0.07 to 0.24 mV/mA.

**Mirror diode at 0.78 V.** A 4 um / 2 um PMOS mirror at 16 uA put the diode node at 0.41 V and pushed the input pair into triode. Fix: a wider mirror in weak inversion.

**Start-up peak of 1.02 V at the fast corner.** While vin ramps, the pass device is fully on and vout follows vin. Once vout passes 0.9 V the gate must catch up with vin, and 32 uA into the 16 pF Miller capacitor could not do it in time. A first soft-start, an RC on vref reset by a PMOS with its gate on vin, held the RC node only down to 0.45 V, so it gave no soft start at all. Fix: the RC node is discharged by an NMOS whose gate comes from a small detector powered from vref, which is present before vin. The loop target then ramps up from zero with a 1 us time constant, and the peak equals the final value at every corner.

## Loop

**Phase margin of 39 degrees at ff, 0.1 mA and 100 pF.** The 245 kOhm source impedance of the divider at fb and the amplifier's input and rppd capacitance form a pole near 2 MHz, close to the unity-gain frequency. Fix: a 2 pF feed-forward capacitor from vout to fb in the divider, and Cc raised from 13 to 16 pF. The worst margin is now 73 degrees.

**Operating point lost at slow, 1 mA and 100 pF.** Newton iterations left regulation and the rppd ladder went to its voltage limit, so the loop-gain run stopped with 'timestep too small'. Fix: a `.nodeset` of vout at 0.9 V in every bench, and a check in the loop-gain and supply-rejection figures that the operating point regulates.

**Operating point wrong or lost for mismatch samples.** At the slow corner one of the 40 seeds found no operating point even with gmin and source stepping, and another converged 4 mV below the output that a transient settles to (an error of -0.94% instead of -0.49%). A finer gmin step made every bench fall back to source stepping. Fix: the DC bench of dropout, load regulation and accuracy settles the regulator by a transient from power-up and reads vout once it moves less than 0.5 mV in its window. The transient starts from zero node voltages, because with vin at 0 every device is off and Newton found no starting point at the slow corner.

**Oscillation with no load.** With only the divider on vout and no output capacitance, vout swung 111 mV peak to peak at typ and 270 mV at slow without end. The replica current fell to a few nA, so MD and Mz turned off, Rz rose to hundreds of kOhm and Cc left the loop. Bounding Rz alone was not enough: with a fixed resistor of 10 to 120 kOhm in place of Mz the margin at no load and 0 pF stayed negative at slow for Cc of 6, 10 and 16 pF, because the pass device carried only the divider's 2 uA and its output pole lay below the unity-gain frequency. Fix: a floor current of four bias units (4.5 uA) into MD from nbias. It bounds Rz at 7 to 8 kOhm and, because MD sits on vout, also triples the pass current at no load. The no-load margin is now 39 degrees or more at 0 pF and 9 degrees or more at 100 pF, and the ripple is in nanovolts. The floor costs 4.5 uA of quiescent current. The floor was removed later, when the resistor beside Mz and the divider's higher current took its place (below).

**Miller capacitor three times the need.** At 16 pF a fixed 67 Ohm in place of Mz still held 62 degrees, so the adaptive network carried no margin, and supply rejection at 100 kHz was 23 dB. Fix: Cc sized from the loop. With the floor current in place, the worst margin over the six specification cases at the three corners was 54.3 degrees at 5 pF (Mz 12 um) and 57.4 degrees at 5.5 pF (Mz 12 um), so Cc is 5.5 pF. Mz was then set to three fingers of 5 um, which puts the zero near the output pole at 0.1 mA and 100 pF. A fixed resistor equal to Rz at 20 mA loses about 10 degrees there (characterisation notes).

**Floor current 30% below the sweep.** The floor current was swept as one 8 um finger and drawn as four 2 um units, which give 4.5 uA instead of about 6 uA because of the narrow-width threshold shift. Rz at 0.1 mA rose from 7.4 to 9.9 kOhm and the worst margin fell to 53 degrees. Fix: Mz went from two to three fingers.

**Loop-gain operating point lost or wrong at slow.** At slow, 1 mA and 20 mA, Newton found no operating point, or one with vout 6 mV low and the soft-start node 4 mV below vref, which a transient does not reach. The ideal load current dragged vout far below gnd while the search passed through states where the regulator is off. A nodeset on the pass gate helped one case and broke two others. Fix: the loop-gain and supply-rejection benches draw the load through a source that fades below 0.1 V (i = iload tanh(vout / 0.1 V)). At 0.9 V it adds a conductance under 1e-8 S, and every case now converges to the transient's output within 0.1 mV.

**Loop-gain bench crashed on the extracted core.** The Rz test current was fed into the node between Cc and Mz by its schematic name, which the flat extracted netlist does not have, and ngspice stopped with a segmentation fault. Fix: that node (cx) is a port of the core and of the miller cell, labelled in the layout.

**Tian probe read 417 degrees.** The first loop-gain formula combined the two runs with the wrong current sign, which gave a plausible DC gain and a wrong curve above 10 kHz. Fix: the formula T = (Tv Ti - 1) / (Tv + Ti + 2) with the current ratio taken from the current that flows into the return side. It was checked against an L-C break at low frequency and is held by a test on an ideal two-pole loop with a loaded divider.

**A fixed resistor held the loop as well as Mz.** With Cc at 5.5 pF and a unity-gain frequency of 3 to 6 MHz, a fixed 6.5 kOhm in place of Mz kept 56.9 degrees over the specification's cases against Mz's 56.4, and any value from 5.4 to 8.7 kOhm kept 55.4 or more. Below about 2 mA the 4.5 uA floor current, not the replica, set MD's current, and a large Rz cost nothing at 20 mA in so slow a loop. Fix, in two attempts:

1. An amplifier tail that copies 2.5 times the replica current on top of the bias units, so that gm and the unity-gain frequency rise with the load, and no floor current. In a sweep of a fixed resistor on this loop (schematic) every value missed one row, 5.9 kOhm with 56.9 degrees but 8.8 mV of no-load ringing, 11 kOhm with 48.4 degrees and 4.6 mV, and 15, 20 and 28 kOhm with 43.2, 37.5 and 33.0 degrees. The loop was still too slow for the 300 ns load step (below).
2. The present loop. The tail copies four times the replica diode (about 220 uA at 20 mA, from the operating point of the loop-gain run at typ and slow, extracted core) on 8 bias units, Cc is 10 pF, and the nulling resistor is Mz of 30 fingers in parallel with a 53 kOhm rhigh resistor (R_C = R_VAR in parallel with R_C1, after the book on internally compensated LDO regulators, Sect. 3.4). MD carries the replica current alone. The resistor sets the zero at no load, where Mz is off, and Mz takes Rz down to about 110 Ohm at 20 mA, clear of the pole that Rz forms with the pass gate. On the schematic (`make fixed-rz`) Mz keeps 75.4 degrees over the specification's cases and meets both no-load rows, and every fixed value from 0.5 to 70 kOhm misses at least one of them (characterisation notes, fixed nulling resistor).

**Overshoot of 194 mV when 0.1 mA leaves an unloaded output.** In the no-load bench at slow and 0 pF, vout peaked 194 mV above its level about 0.2 us after the 100 ns fall of the load (117 mV at typ, 53 mV at fast). The 0.1 mA that the pass device still carried charged only the wiring capacitance on vout until the loop turned the gate. Fix: the faster loop of the second attempt above, whose amplifier carries its adaptive tail while the pass current falls. The largest excursion is now 78.0 mV (typ, 0 pF, schematic) and 83.3 mV on the extracted core (typ, 0 pF, `make fixed-rz`, Mz extracted), in one attempt.

**Ringing after the no-load step at 100 pF.** Once the load had fallen back to none, vout rang 17 mV peak to peak at typ and 12 mV at slow from 2 to 5 us after the edge, with 9.1 and 9.6 degrees of margin at no load and 100 pF. Fix: the 53 kOhm resistor beside Mz places the zero near the output pole at no load, and the divider's 11 uA (rppd units of 2.1 um instead of 12.6 um) raises the pass current there in place of the floor current. The no-load margin at 100 pF is now 50.8 degrees or more and the ringing 0.97 mV at most (typ, schematic), in one attempt. On the extracted core they are 49.8 degrees and 1.01 mV (typ, `make loop-margins fixed-rz`).

**Stretch rows missed: supply rejection 27.8 dB and quiescent current 48.6 uA.** At 100 kHz and 20 mA the loop gain of the 3 to 6 MHz loop left 27.8 dB of rejection at slow, against 30 dB, and the fixed 32-unit tail (about 35 uA) with the 4.5 uA floor current held the quiescent current at 48.6 uA (typ), against 30 uA. Fix: the loop of the second attempt under "A fixed resistor held the loop as well as Mz". Its tail is eight bias units at no load and grows with the replica current, so at 20 mA the unity-gain frequency is 11 to 12 MHz, and the floor current is gone. Supply rejection is now 36.1 dB at slow and the quiescent current 28.4 uA (extracted, CI run of 91afff1), in one attempt.

**Load step with 300 ns edges beyond 150 mV.** The 0.1 to 20 mA step with 300 ns edges undershot 160 mV at fast and 100 pF and overshot 197 mV at fast and 168 mV at typ, both at 0 pF. The loop did not follow the faster edge. Three attempts were made:

1. The adaptive tail at 2.5 replica units, Mz of 75 um in 15 fingers and cascodes of 48 um: the worst excursion was 172 mV (schematic).
2. The present loop: 142.6 mV under at fast and 100 pF and 158.4 mV over at fast and 0 pF (schematic), so the overshoot row is still missed.
3. A tail of six replica units and Cc of 8 pF: 123 mV at worst, but at slow and 20 mA the input pair left saturation, and the no-load ringing rose to 2.19 mV, above its 2 mV row. The attempt was not kept.

The overshoot at 0 pF is set by how fast the amplifier can lift the gate once the load falls, while only the wiring capacitance holds vout. On the extracted core the present loop gives 151.1 mV under at fast and 100 pF and 159.7 mV over at fast and 0 pF (132.0 and 139.4 mV at typ, CI run of 91afff1), so extraction also takes the undershoot 1.1 mV past its row. After three attempts both rows stood in `signoff/pending` with these figures. With every block drawn and extracted (CI run of 6fc9eef) the undershoot is 145.2 mV at fast and 100 pF and meets its row, and the overshoot is 151.8 mV at fast and 0 pF (132.7 mV at typ), so only load_step_fast_overshoot stays pending.

**Line step with 100 ns edges doubled at light load.** With the present loop a 1.1 to 1.32 V step with 100 ns edges moves vout by up to 151 mV at 0.1 mA, against 71 to 96 mV with the earlier loop (extracted, `make line-fast-edges`). At 0.1 mA the unity-gain frequency is now 1.2 MHz, where the earlier loop had 3 to 6 MHz at every load. Not fixed: the line-step row holds 1 us edges (30.3 mV at worst), and the 100 ns edge lies outside the specification. It is a known limit in the datasheet.

## Transitions

**Release to no load overshot 182 mV.** A release from 20 mA to the divider alone with 1 us edges overshot 181.9 mV at typ and 0 pF, and 215.6 mV with 300 ns edges (schematic). The adaptive tail copies the replica, so it collapses with the load, and the last milliamperes leave the pass device in weak inversion, where the gate must move fastest. At 0 pF only a few pF hold vout, so vout then rises 100 mV in about 10 ns. Four attempts were made, on the schematic:

1. A boost of the tail driven by the error: a small copy of each input device fed its own diode, and a current comparator added tail current once the fb side carried three times the other. The overshoot rose to 254 mV (typ, 0 pF, 1 us), because the copies carried a share of the collapsing tail and the comparator switched only after fb was 100 mV high.
2. A hold on half the adaptive tail (1 MOhm and 1 pF on its mirror gate). It lowered the overshoot at 100 pF from 115 to 72 mV and the 0.1 to 20 mA step with 300 ns edges at fast from 158 to 120 mV, but raised the 0 pF release to 233 mV. The held tail slewed the gate 0.38 V in 50 ns, and at 0 pF that swing reached vout through Cc and the pass device's gate-drain capacitance.
3. The overshoot limiter of the book on internally compensated LDO regulators (Sect. 5.3.1): a discharge NMOS on vout, driven through an inverter from a gain stage that is ac-coupled to vout. The overshoot fell to 134 mV at typ and 146 mV at fast (300 ns, 0 pF), but vout rang from 0.83 to 1.01 V with a period near 40 ns, because the dump followed vout within a few ns against a few pF.
4. The present limiter. The inverter became a fast attack and a slow decay on a 0.25 pF hold, so a firing dumps 2 to 4 mA for about a microsecond while the loop catches up, and the gain stage trips at about 25 mV of kick. The release overshoots 39 to 58 mV (schematic). With this limiter a 0.1 mA step at no load fired the dump, and its release rang 24 mV (typ, 100 pF), against the no-load ringing row's 2 mV. A trip at 42 mV stopped the ringing but fired too late for the release (195 mV at fast, 300 ns). Fix: the gain stage is armed through a device that mirrors the replica, so it cannot fire while the pass device carries under a few mA. Arms of 3 to 12 um gave 149 to 45 mV at slow (1 us, 0 pF), and the 12 um arm fired on the no-load step, so the arm is 6 um.

**Limiter trip of 7 mV at fast, and a latch behind it.** The limiter as first drawn tripped at 13 mV of kick at typ, 17 mV at slow and 7 mV at fast (a DC sweep of an offset at the gain device's gate, limiter alone, schematic), with a sigma of 2.1 mV over 60 mismatch seeds at each corner. Its gain device sat with its drain near vin and its diode at 0.2 V, and DIBL gave the gain device 1.5 times the diode's current, more at fast. A part with 7 mV of offset would hold the dump on, and the dump's own milliamperes, drawn through the pass device, would keep the arm on at no load too, so the part would latch at a few mA. Fix: a cascode on the gain device, biased from a second diode stacked on the first, which holds the gain device's drain at the diode's voltage, and a load of 1.4 times the diode current. The trip is 12 mV at every corner with the same sigma. A load of 1.5 times gave 14 to 16 mV, and the release then overshot 131 mV (slow, 300 ns, 0 pF, extracted), and twice the bias current raised the trip to 17 to 18 mV and the release to 147 mV (schematic), because the limiter must fire on the slow rise before the spike. With 1.4 times the release overshoots 87.2 mV at worst (extracted), and 43 to 138 mV over 20 mismatch seeds at each of slow and typ (300 ns, 0 pF), in one attempt after the two above.

**Start-up peak of 0.992 V from a 7 us vin ramp at fast.** With a slower ramp the soft-start has finished before vin can support the output, so vout follows vin until the amplifier can lift the gate, which it can do only once vin is near 1.0 V at fast (schematic, 0.990 V with a 10 us ramp). In dropout the replica sees 0.6 V more drain voltage than the pass device and carries about 1 mA, and the adaptive tail copies it four times, so the input pair leaves saturation while vin is low. Fix: a 3.9 kOhm rppd between the replica's drain and its mirror diode. It drops 0.2 V at 20 mA, where it changes Rz by under 4%, and bounds the replica near 90 uA in dropout. The peak is now 0.961 V (fast, 7 us, schematic), in one attempt.

## Bias and test mode

**Sink currents 15% high in the whole-circuit test.** The 10 uA copies of iref in the test branch followed vin through the NMOS Early voltage (10.2 uA at ss, 1.1 V to 12.7 uA at ff, 1.32 V), and the self-test read every step 15% high at typ. Fix: a cascode on the reference diode and on the test mirror, which holds the copy within 2% over corners and input voltage.

**Replica ratio of 290 to 360 instead of 440.** The replica runs at 0.45 V more VSD than the pass device, and DIBL at L = 0.15 um raises its current. The tracking diode is sized as two fingers of the pass device, like the replica, and the resulting Rz is what the loop-gain bench reports. The replica branch costs about 126 uA at 20 mA.

**Window comparator offset of 1 mV.** The gain-stage PMOS tripped at a different voltage from the mirror node. Fix: the gain-stage PMOS has the load's W/L, which leaves 0.27 mV.

**Window release of 231 ns at the fast corner** with a 4 um / 4 um gain PMOS, from the stage node's capacitance. Fix: 2 um / 2 um, 152 ns.

**Sink currents 12 to 35% high.** Drain-voltage effects between the reference diode and the sink. Fix: source degeneration of about 0.15 V in every leg.

**Sink edges from 2.5 to 4 us.** A long NMOS keeper set the fall and its gate capacitance kicked the sink gate up by 67 mV at turn-off. Fix: an rppd and rhigh fall path with a minimum switch at its far end, and an NMOS gate capacitor as the timing capacitor (a MIM capacitor spread the rise by 19%).

**Sink fall outside 2 to 3 us at two crossings.** With passives against the transistors the fall edge was 3.8 to 4.0 us at ff with wcs passives and 1.65 us at ss with bcs passives. The gate decayed through a resistor towards gnd, so the time from 90% to 10% of the current depended on the threshold (a low one stretches it) and on the rppd corner, and at those two crossings both moved the same way. A constant discharge current copied from the reference removed both, but the gate's swing between 10 and 90% still differs by 1.3 times between the crossings, and its tail dropped out of saturation below the gate's 10% level at ff, so the falls spread from 1.12 to 1.73 us. Fix: the discharge current comes from a generator at a ninth of the reference finger's current density over its own rppd, so the drop on that resistor follows the sink's own 10 to 90% gate swing, and an unresistored NMOS tail saturates down to 0.15 V. A park switch holds each gate at gnd while the references are off. Every edge is now within 2 to 3 us at the sign-off corners and the four crossings. The disabled sinks' gates now rest at gnd rather than 2.8 mV above it at fast (85 C), so they leak less and load vout with less conductance. The loop's gain at 0.1 mA rose by 1 dB there, and the margin at fast, 0.1 mA and 100 pF fell from 58.2 to 55.8 degrees (loopgain bench, extracted core). The 0 pF overshoot at fast rose from 109.2 to 115.7 mV. Both still meet the specification's rows.

**Test abort dropped the sinks in 12 ns.** With every enable, the bleed and test falling together from 20.4 mA of sinks, vout rose by 251.6 mV at typ and 0 pF (extracted, abort bench) and by 193.2 to 251.6 mV at every corner. With test low the bias cell turns every sink reference off, which stopped each fall generator and let the park switches, which watched the references, pull the gates to gnd at once. Fix: on disable each gate discharges through its rise resistor and a 72 kOhm fall resistor into an unfed replica of the reference finger, so the fall needs neither the reference nor test, and the fall generators are gone. If test falls first, the gate discharges the same way into its own unfed reference. The sinks now fall in 2.0 to 2.9 us in every order, and the abort overshoots by 30.2 mV at worst (extracted).

**First abort fix fell in 1.55 us and hung on a level detector.** The first attempt kept the fall generators and added a switch that joined the drive node to the reference once a detector saw the reference's 10 uA gone, so the gate discharged into its own unfed reference. The generator's mirror went on biasing the tail while it decayed, which cut the fall from 2.0 to 1.65 us at fast. A clamp on the tail's gate restored 2.0 us, but the detector had to sit between the 1.2 uA of the discharge and the reference's 10 uA less what the open switch draws at test entry, a margin of about 1.3 at ss and 1.32 V with iref at 0.8 uA (estimated from a DC sweep of the detector). Fix: the replica fall path above, which needs no detector and seven fewer devices a leg.

**Park step of 42 mV after the ramp.** With the park switch across the gate, it engaged once the replica's current had nearly stopped, 4.8 us after the edge with about 2% of the sink current left, and removed that rest in 50 ns. The loop at light load answered with 42 mV while the ramp itself gave 3.6 mV (typ, 0 pF, schematic, 0.1 mA load). Fix: the park shorts the replica instead, so the rest leaves through both resistors in a few hundred nanoseconds, and the sense is four replica fingers wide, enough to wait until about 5% is left. Eight fingers would wait longer but leak more at 85 C, 0.55 uA from vin at fast against 0.18 uA. Under the same load the bump fell to 18.5 mV, and with the divider alone it is 31.4 mV.

## Sequencer co-simulation

**vlnggen wrote a hidden library.** It names its output after the first argument ending in .v and exits 0 when the build fails. Fix: the wrapper is passed through a link with a .v name, and the make rule removes the old library and checks that the new one exists.

**Verilator stopped with BADVLTPRAGMA** on a comment that began with the tool's name. Fix: the comment was reworded.

**Co-simulation twice as slow as needed.** XSPICE lowers trtol to 1 for the whole circuit. Fix: `set xtrtol=7` in the decks that hold the sequencer.

## Real-number model

**Divider capacitances came out negative.** A lumped fit of fb/vout at 3 MHz cannot describe the distributed rppd ladder, and it gave -2.4 pF and -0.9 pF. Fix: a second divider instance with fb held measures Cff as the coupling into fb and the ladder's own capacitance at fb, and the amplifier's input capacitance is read through a 0 V source in series with fb.

**Tail current read 40% low.** The amplifier's output current against fb was not saturated within plus or minus 80 mV, so half the current swing gave 18 uA. Fix: a sweep of plus or minus 190 mV at fb, and the limit of the tanh law fitted through each end of it (35 uA at typ).

**Model too slow in Icarus.** Each time step scheduled two delayed window-flag events 150 ns ahead, so thousands were pending, and 25 us took 95 s at a 0.01 ns step. Fix: the flags are scheduled only when a comparison changes (36 s), and the step is 0.05 ns (6.4 s), which gave the same undershoot at 100 pF within 0.1 mV.

**Window flags unknown at power-up.** Since the flags are set only on a change, ov stays x until vout first leaves the window upwards, and the sequencer's bench fails every good part with fail_step 7. Fix: both flags start low, the taps are compared once a time step from the operating point on, and vout is held between gnd and vin, where a 30 mA push had taken it to 261 V. The bench then gives no failure.

## Layout of the whole regulator

**Pass dummies kept by LVS.** The end dummies of each pass row first had their gates on the gate line, with both strips on vin, and netgen listed them as a fourth kind of device on gate and vin. It drops a dummy only when gate, source and drain are one net. Fix: the dummy gates join the outer vin strip over their own metal1, and the gate line starts at the first active finger.

**Folded netlist with ng lost a fifth of the gate capacitance.** To keep the benches fast, the 913 extracted fingers of the pass cell were first folded into devices with ng equal to the finger count. The load step with 300 ns edges then read 128.0 mV at typ and 0 pF against 133.7 mV for Magic's netlist, and the gate capacitance at 0.5 V read 3.99 pF against 4.87 pF. PSP spreads the overlap and fringe capacitance over nf fingers differently from nf separate devices. Fix: parallel fingers are folded into one finger with m equal to their count, which gives each finger its own model. The drain current and gate capacitance then agree with Magic's netlist to ten digits and the step to 0.06 mV, and the bench takes 49 s instead of 207 s.

**vin and vout shorted in the assembly.** Magic reported the two ports as one net. The 10 um topmetal1 vout bus, drawn upwards from the pass cell's own bus, reached over the lower ends of its vin columns. Fix: the bus is drawn downwards from the cell's edge.

**A fault build that rebuilt the folded netlist failed instead of being caught.** The planted short replica finger was first built with the folded netlist, and `signoff extract` refused the layout because it no longer matched, so the build failed before LVS ran. Fix: the fault builds the layout only, and LVS of the faulty copy catches it.

**Divider notches and tap bands (DRC pSD.b, EXTB.b, EXTB.c, M1.b).** Abutting rppd units at a 1.4 um pitch left 0.04 um notches in pSD and EXTBlock, and the tap bands sat too close to the rows. Fix: one pSD and EXTBlock rectangle over each row, and the bands moved clear of the outer tracks.

**Window comparator slowed by its floorplan.** In the first floorplan both loads sat in one wide row and the sinks had end dummies on their drains, and the extracted comparator took up to 275 ns at slow against 112 to 144 ns for the schematic. Removing the wiring capacitance one net at a time pointed at the stage, mirror and rail nets. Fix: each input pair sits beside its own load, so its high-impedance nets stay short. The worst case is now 205 ns at slow.

**Buried layer notched at the window's small well (NBL.a).** The kit's deck derives a buried layer from any well at least 3 um tall, and a 3.2 um well notched the one under its tap. Fix: that well is 2.9 um tall.

**Regulator benches 15 times slower with the sinks and the divider drawn.** A load step of 4 us took 4 s with the sinks and the divider as schematics, 64 s with the folded sinks and 44 s with the divider extracted with wire resistance. Removing the sinks' capacitances brought it back to 6 s. The sinks' extraction holds about 300 pieces of metal that only capacitance touches, each tied to gnd through 1e15 Ohm, and these made ngspice take small steps. Fix: the folding script replaces each such island by the series capacitances between its neighbours, which is exact for a node with capacitors alone (8.9 s), and the regulator's rows take the divider's capacitance only. The divider's own row keeps its wire resistance.

**Sink legs 3.3% low from their source wiring.** With wire resistance extracted, the first sink layout gave 0.981, 3.911 and 14.50 mA at typ, because the straps of the 1 and 4 mA legs all left at one end of the rows. Fix: the 15 mA rows sit nearest the resistors, the resistor columns of the legs are interleaved across four groups, and the source straps run on Metal3 and Metal4 together. The legs are now 0.3 to 0.7% low at typ with wire resistance.

**Sink plates refused for their width (DRC Slt.c.M5) and the long thin PMOS refused (Act.c, Gat.f, Gat.d).** Metal5 wider than 30 um needs slits, and the kit's PCell leaves only 0.07 um of diffusion past the gate of a 0.15 um by 10 um PMOS. Fix: the plates are strips of 17 to 22 um joined by 8 um bars, with the via stacks kept off the slits, and that PMOS is drawn by hand with 0.23 um of diffusion, which LVS still reads as w = 0.15 um.

**Sinks twice their estimated area.** The first sink layout measured 180.9 um by 204.1 um, 2.6 times the estimate, with an empty area under the logic, and it set the height of the assembly. Fix: the logic column narrowed to its widest band, the ramp resistors and gate capacitors moved beside and under it, and the source resistors went to four rows of 52 columns. The sinks now measure 183.1 um by 144.4 um, and the assembly 93,226 um2 instead of about 116,000 um2.

**First pass cell refused by DRC.** A single-cut via stack to the pull-up's gate left Metal2 to Metal4 pads under the minimum area (M2.d, M3.d, M4.d), the replica's via stack had a Metal1 pad too wide for the 0.53 um strip pitch (M1.b), and an added TopMetal1 box left a notch of less than 1.64 um beside a column (TM1.b). Fix: two-by-two cuts at the pull-up, a via1 with a narrow pad under a Metal2 to Metal4 stack at the replica, and the pull-up placed under a vout column so that no extra TopMetal1 is drawn.

**First assembly refused by DRC.** The divider's gnd stack left a small Metal2 pad (M2.d), the 2 um channel tracks sat 0.22 um from their neighbours where wide metal needs 0.24 um (M2.e), and the via stacks on the sinks' gnd plate left TopMetal1 pads 0.14 um apart (TM1.b). Fix: a Metal2 box at the divider's stack, 0.25 um between every track, and one TopMetal1 box over the row of stacks.

**Planted circuit faults stopped working once their blocks were drawn.** In the first CI run with every block drawn, the feed-forward fault no longer applied to the regenerated divider netlist, and the stuck-off Mz fault gave no figures, because signoff found the folded core netlist no longer an extraction of the patched schematic. Fix: the feed-forward fault also wires the capacitor's plate to gnd in the drawn divider, and both faults rebuild their block's folded netlist. The phase-margin row catches them with 23.7 and 18.9 degrees.

**Sink gate capacitors joined to gnd only through the substrate (LVS).** After compaction the capacitors' tap band had its riser on the right, and the borrowed tap-band helper, which assumes its bus on the left, stopped its Metal1 short of the via. Fix: a Metal1 box out to the riser.

**Planted fault's layout build failed in CI.** In the CI run of 130fc12 the build of mz_stuck_off stopped in the kit's pcell library with 'No such file or directory: /tmp/via_stack_code_pre.py', and the faults check failed. signoff builds the planted faults in parallel, and the library writes and removes fixed file names in the temporary folder while it loads, so two layout scripts that start together remove each other's files. The run of d7508d7 passed only by its timing. Fix: layout/drawing.py loads the library with the temporary folder set to a folder of its own, and five layout scripts started together now all finish, each drawing the same cell as before.

**Limiter's capacitor plates too close to Cc (M5.f).** The Metal5 plates of the limiter's two capacitors, 21.2 and 14.2 um wide, ended 0.4 um below Cc's bottom plate over their whole width, where the kit's rules ask 0.6 um beside Metal5 wider than 10 um over a run of more than 10 um. signoff's DRC runs the kit's KLayout deck, whose M5.f gives no marker here: it measures the layer against its own wide part, a separation check that finds nothing between these plates, while a space check of the layer over runs of more than 10 um finds both (KLayout's Python module on the core's and the regulator's GDS, a run outside CI). No check in CI measures this rule for that reason. Fix: the limiter's region ends 0.6 um below Cc's bottom plate, so both capacitors sit 0.2 um lower.

# Characterisation

These runs lie outside the signoff rows. They are make targets, and each writes its figures to build/char/. The pass device figures are from `make pass-corners` on the schematic of an earlier revision, whose pass device is unchanged, and the sink figures from `make sink-currents sink-leakage` on the schematic of the revision whose sinks' fall path is described below. The loop-gain, fixed-resistor and no-load figures are from `make loop-margins fixed-rz` on the sources of d7508d7, with every block drawn and extracted, and the figures without the feed-forward capacitor from `make no-feedforward` on the sources of 543cd61. Between the two the limiter's gain stage gained its cascode, which changes neither the loop nor the no-load bench, where the limiter stays idle. The start-up ramps and the crossings are from `make startup-ramps crossings` on the sources of 543cd61. The window comparator, line-step and no-iref figures are from `make window-response line-fast-edges no-iref` on the sources of 91afff1, when only the core was drawn. The sinks are disabled in all of those benches except the self-test and the abort. Where the core takes part, each says whether it is the extracted layout or the schematic; "the extracted core" means the core alone drawn, with the other blocks as schematic.

## Pass device

`make pass-corners` runs the drive bench at the slow corner and the leakage bench at the fast corner (build/char/pass.txt). The length table and the figures at every corner are in the pass device table.

| Figure | Bound | Result | Corner |
| --- | --- | --- | --- |
| drive at VSG 0.65 V, VSD 0.2 V | at least 25 mA | 27.8 mA | ss, -20 C, 1.1 V |
| leakage at VSG 30 mV, VSD 0.42 V | under 50 uA | 9.0 uA | ff, 85 C, 1.32 V |
| leakage at VSG 0 | | 4.6 uA | ff, 85 C, 1.32 V |
| I_pass/I_rep at 0.1, 1 and 20 mA | | 297, 289, 318 | slow |
| I_pass/I_rep at 0.1, 1 and 20 mA | | 341, 339, 359 | fast |

## Sinks

`make sink-currents` holds vout at 0.8, 0.9 and 1.0 V with a bench source, feeds each reference pin 10 uA, and switches the enables in the test's order (build/char/sinks_CORNER.txt). It runs at the three sign-off corners and at the four crossings of the crossings section. Currents are the ranges over the three output voltages, and edges are 10 to 90% of each sink's own swing.

| Corner | bleed (mA) | 1 mA sink | 4 mA sink | 15 mA sink | Rise (us) | Fall (us) | Reference headroom (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typ | 0.101 to 0.103 | 0.995 to 1.019 | 3.980 to 4.076 | 14.94 to 15.30 | 2.44 to 2.53 | 2.31 to 2.38 | 524 |
| slow | 0.099 to 0.101 | 0.983 to 1.006 | 3.931 to 4.021 | 14.74 to 15.08 | 2.54 to 2.76 | 2.47 to 2.61 | 343 |
| fast | 0.102 to 0.105 | 1.004 to 1.030 | 4.020 to 4.122 | 15.14 to 15.53 | 2.27 to 2.42 | 2.16 to 2.38 | 734 |
| ff, 85 C, 1.1 V, bcs | 0.102 to 0.105 | 1.004 to 1.029 | 4.020 to 4.121 | 15.14 to 15.53 | 2.30 to 2.44 | 2.17 to 2.38 | 518 |
| ss, -20 C, 1.32 V, wcs | 0.099 to 0.101 | 0.983 to 1.006 | 3.931 to 4.021 | 14.74 to 15.08 | 2.51 to 2.74 | 2.40 to 2.54 | 553 |
| ff, 85 C, 1.32 V, wcs | 0.101 to 0.104 | 0.990 to 1.013 | 3.966 to 4.059 | 14.98 to 15.33 | 2.70 to 2.78 | 2.58 to 2.72 | 702 |
| ss, -20 C, 1.1 V, bcs | 0.100 to 0.102 | 0.991 to 1.016 | 3.962 to 4.061 | 14.86 to 15.23 | 2.29 to 2.38 | 2.12 to 2.18 | 376 |

Every sink is within 3.5% of its value, and every edge is within 2.1 to 2.8 us. On disable each gate discharges through its 250 kOhm rise resistor and a 72 kOhm fall resistor into a replica of the reference finger that carries no current. The fall is therefore the rise run backwards, with the same threshold and the same rppd corner, and it needs neither the reference nor test. The largest move of one sink while another switches reads 0, because this bench holds vout, vin and gnd with ideal sources. Coupling through the supplies is seen only in the whole-circuit test, where the supply current of every step was within 6% of its sinks at all three corners.

`make sink-leakage` leaves every sink disabled at the hot corners (build/char/sink_leakage_CORNER.txt). At ff and 85 C the disabled sinks draw 22.1 to 23.7 uA from vout at 0.9 to 1.0 V, with the test references on or off, against 21.6 to 23.2 uA with the earlier fall generators. The park switch now shorts the replica, so an idle gate is held at gnd through both resistors, and the gate's own leakage lifts it by 0.07 mV (1 mA sink) to 1.9 mV (15 mA sink, fast_wcs). A park switch across the gate held it within 10 uV. The sinks draw 0.18 uA from vin with the references off, the leakage of the park senses, and 0.19 uA with them on, where the fall generators and park switches drew 8 uA (the bench's own references take the other 40 uA).

### Test abort

The project's rows abort_overshoot and abort_sink_fall run the regulator with the 1, 4 and 15 mA sinks, the bleed and test on, and then drops every enable, the bleed and test within 1 ns (benches/abort.sp). The pins are driven as the sequencer drives them, from sources through 1 kOhm and a kit buffer each, and nothing but the divider is left on vout after the edge. The sink current is read as the drop on the sinks' vout strap, and its fall is taken from 90% to 10% of the level before the edge. Before the replica fall path, the sinks dropped in 12 ns (schematic) and the same bench gave the figures in the last column.

| Corner | Schematic, 0 and 100 pF (mV) | Extracted, 0 and 100 pF (mV) | Earlier sinks, extracted, 0 and 100 pF (mV) |
| --- | --- | --- | --- |
| typ | 31.4 and 31.8 | 24.3 and 24.6 | 251.6 and 192.1 |
| slow | 35.8 and 36.2 | 29.8 and 30.2 | 193.2 and 175.8 |
| fast | 16.7 and 16.7 | 12.9 and 13.0 | 249.3 and 199.1 |

The ramp itself lifts vout by under 5 mV. Most of the overshoot follows 3 to 5 us after the edge, when the parks short the replicas with about 5% of the current left and that rest leaves through both resistors in a few hundred nanoseconds.

The bench's parameter lag delays the fall of test after the enables', or leads it when negative. With test first, each gate discharges into its own unfed reference until the enable falls, without the fall resistor, so that order is the fastest. Falls are in us at 0 pF.

| Corner | test 3 us first | test 0.5 us first | together | enables 0.5 us first | enables 3 us first |
| --- | --- | --- | --- | --- | --- |
| typ, schematic | 2.06 | 2.31 | 2.38 | 2.38 | 2.38 |
| slow, schematic | 2.13 | 2.42 | 2.52 | 2.52 | 2.52 |
| fast, schematic | 2.04 | 2.27 | 2.34 | 2.34 | 2.34 |
| typ, extracted | 2.38 | 2.67 | 2.75 | 2.74 | 2.76 |
| slow, extracted | 2.47 | 2.82 | 2.92 | 2.91 | 2.89 |
| fast, extracted | 2.35 | 2.62 | 2.69 | 2.68 | 2.69 |

The overshoot stays within 37.9 mV in every order (schematic, slow, test 3 us first). The extracted edges are slower than the schematic's because of the gate wiring, which slows the rise as much. The 15 mA sink's rise on the extracted cell, with the references as ideal 10 uA sources (benches/sinks_time.sp at vout = 0.9 V, outside the make targets), is 2.93 us at typ, 3.06 us at slow and 3.24 us at ff with wcs passives, and it was the same before this fall path. Its fall now follows it at 2.81, 2.96 and 3.21 us, against 2.95, 3.27 and 3.11 us with the fall generators.

These figures were taken before the overshoot limiter was added, and the CI run of d7508d7, with the limiter, gives the same within 0.1 mV (24.4 and 24.6 mV at typ, 29.8 and 30.2 mV at slow, 13.0 mV at fast), because the limiter does not fire in this abort.

The planted fault sink_park_on_gate wires each park switch across its gate with its sense on the reference, as before the replica fall path. The sinks then drop in 72 to 103 ns. Without the limiter the abort overshot by 227.1 and 167.9 mV at typ, 174.0 and 139.2 mV at slow and 225.3 and 179.9 mV at fast, at 0 and 100 pF (extracted, `signoff sim` on a patched copy). With the limiter, in the faults check of the CI run of d7508d7, it overshoots by 68.3 to 71.5 mV, so the overshoot row cannot see a failed ramp. The fault is caught by the row abort_sink_fall, which holds the sinks' fall in the abort to at least 2 us (2.69 to 2.93 us in the same run).

## Window comparator

`make window-response` steps each tap from 60 mV on the safe side to 20 mV beyond its threshold and back, through 100 kOhm with 10 ns edges, with vref through 10 kOhm (build/char/window_CORNER.txt).

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| uv asserts (ns) | 103 | 103 | 106 |
| uv releases (ns) | 76 | 68 | 88 |
| ov asserts (ns) | 111 | 112 | 112 |
| ov releases (ns) | 148 | 144 | 156 |
| supply current, both idle (uA) | 4.46 | 4.16 | 4.75 |

The check switches in series with the taps add 3 to 8 ns to each edge against the comparator without them (the earlier revision).

## Window trip points

The project's rows window_uv_trip and window_ov_trip run the window comparator with the divider, vref through 10 kOhm and the comparators' input cells as load, while vout ramps at 1 mV/us (benches/window_trip.sp). Over 40 mismatch seeds at the slow corner in `signoff run signoff/gaynor.toml` (CI run of 91afff1), uv asserts at -8.08 to -7.81% and ov at +8.10 to +8.57% of 0.9 V, against the ladder's -7.89% and +8.25%. A one-unit slip of the uv tap, or of the ov tap toward gnd, stays inside the 7 to 9% band. The ov tap moved one unit toward vout, or any tap moved two units, leaves it.

## Open rst_n and the iref pin

The project's rows open_reset_enables and open_reset_done power the whole circuit up with rst_n connected to nothing, while the tester clocks and sends the key (benches/reset_open.sp). The on-chip pull-down holds the pin at 5.1 mV or less and every internal enable below 0.003% of vin at the three corners. Verilator starts its flip-flops at zero, so this run shows that the key is refused, not that a random power-up state is cleared. The Icarus reset test of the row sequencer_reset starts from unknown flip-flops and covers that part.

The psr bench prints v(iref) at every corner. With 1 uA the pin sits at 0.74 V at slow (ss, -20 C, 1.1 V), 0.60 V at typ and 0.44 V at fast, so a source powered from vin keeps 0.36 V of compliance.

## Line step with fast edges

The row holds the line step with 1 us edges. `make line-fast-edges` runs the same bench with 100 ns edges at the typical and fast corners, with the extracted core (build/char/linestep_fast_edges.txt).

| Load | Overshoot, typ | Undershoot, typ | Overshoot, fast | Undershoot, fast |
| --- | --- | --- | --- | --- |
| 0.1 mA | 151 mV | 127 mV | 148 mV | 135 mV |
| 20 mA | 27 mV | 30 mV | 28 mV | 29 mV |

At 20 mA the loop's 11 to 12 MHz follows the edge and the output stays inside the window comparator's 72 mV. At 0.1 mA the unity-gain frequency is 1.2 MHz, too slow for a 100 ns edge, and the output moves about twice as far as the window allows. With the earlier loop (3 to 6 MHz at every load) the figures were 71 to 96 mV at both loads.

## Loop gain

`make loop-margins` runs the Tian probe bench at the three corners with no load added to the specification's 0.1, 1 and 20 mA, at 0 and 100 pF, once with every block extracted (build/char/loop_margins.txt) and once on the schematics (loop_margins_schematic.txt). `make no-feedforward` removes the 2 pF capacitor from vout to fb on a patched copy and runs the schematic. The fixed-resistor columns are two of the values of `make fixed-rz` (next section), also on the schematic. Rz is the drop across the nulling network (Mz in parallel with the 53 kOhm rz1) for a test current into cx. The Mz and fixed-resistor columns are from the sources of d7508d7 and the feed-forward column from those of 543cd61, whose loop is the same.

| Corner | Load | Cload | Rz (kOhm) | Unity gain (MHz) | Mz, extracted | Mz, schematic | Fixed 1.72 kOhm | Fixed 20.4 kOhm | No feed-forward |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | none | 0 pF | 20.1 | 1.9 | 99.5 | 107.0 | 72.4 | 105.9 | 102.1 |
| typ | 0.1 mA | 0 pF | 3.92 | 1.3 | 95.2 | 97.0 | 88.9 | 103.0 | 93.3 |
| typ | 1 mA | 0 pF | 0.755 | 2.7 | 86.6 | 88.7 | 96.6 | 81.3 | 80.8 |
| typ | 20 mA | 0 pF | 0.118 | 11 | 83.2 | 84.2 | 110.6 | 63.6 | 52.8 |
| typ | none | 100 pF | 20.1 | 0.63 | 50.5 | 51.3 | 29.8 | 51.9 | 49.4 |
| typ | 0.1 mA | 100 pF | 3.92 | 1.2 | 79.1 | 80.6 | 73.4 | 57.5 | 77.0 |
| typ | 1 mA | 100 pF | 0.755 | 2.7 | 82.7 | 84.7 | 92.4 | 34.1 | 76.8 |
| typ | 20 mA | 100 pF | 0.118 | 11 | 81.5 | 82.2 | 96.4 | 37.9 | 51.3 |
| slow | none | 0 pF | 27 | 3.4 | 70.5 | 79.4 | 73.4 | 96.4 | 71.2 |
| slow | 0.1 mA | 0 pF | 4.3 | 1.3 | 99.5 | 101.2 | 90.5 | 99.7 | 96.6 |
| slow | 1 mA | 0 pF | 0.792 | 2.7 | 88.7 | 90.8 | 99.4 | 79.6 | 81.1 |
| slow | 20 mA | 0 pF | 0.123 | 10 | 86.1 | 86.8 | 110.1 | 63.3 | 54.8 |
| slow | none | 100 pF | 27 | 0.78 | 55.7 | 56.7 | 31.0 | 55.6 | 54.0 |
| slow | 0.1 mA | 100 pF | 4.3 | 1.3 | 85.6 | 87.1 | 77.4 | 52.6 | 82.6 |
| slow | 1 mA | 100 pF | 0.792 | 2.7 | 85.5 | 87.3 | 95.8 | 34.0 | 77.7 |
| slow | 20 mA | 100 pF | 0.123 | 10 | 84.6 | 85.1 | 97.6 | 43.5 | 53.6 |
| fast | none | 0 pF | 7.8 | 0.84 | 93.8 | 95.3 | 82.4 | 117.8 | 93.3 |
| fast | 0.1 mA | 0 pF | 3.13 | 1.2 | 89.9 | 91.6 | 87.1 | 108.1 | 88.6 |
| fast | 1 mA | 0 pF | 0.721 | 2.6 | 84.3 | 86.4 | 93.4 | 83.4 | 79.9 |
| fast | 20 mA | 0 pF | 0.113 | 11 | 80.7 | 82.0 | 114.3 | 64.4 | 53.0 |
| fast | none | 100 pF | 7.8 | 0.68 | 65.8 | 65.9 | 57.0 | 78.2 | 64.3 |
| fast | 0.1 mA | 100 pF | 3.13 | 1.2 | 74.9 | 76.1 | 72.0 | 65.9 | 73.3 |
| fast | 1 mA | 100 pF | 0.721 | 2.6 | 79.9 | 81.8 | 88.7 | 35.4 | 75.3 |
| fast | 20 mA | 100 pF | 0.113 | 11 | 78.9 | 80.0 | 106.2 | 36.9 | 51.3 |

Margins are in degrees. Over the specification's cases Mz holds 74.9 degrees at worst with every block extracted (fast, 0.1 mA, 100 pF), and 50.5 degrees at no load (typ, 100 pF). The unity-gain frequency rises from 1.2 MHz at 0.1 mA to 10 to 11 MHz at 20 mA, because the amplifier's tail copies four times the replica current. Extraction costs 0.5 to 2.1 degrees in the specification's cases, and at no load and 0 pF 7.5 (typ) and 8.9 degrees (slow), where the margin stays at 70 degrees or more. Rz at 20 mA is 113 to 123 Ohm, against 108 to 112 Ohm before the replica bound, whose drop lowers the replica's drain voltage and with it MD's current.

What sets Rz follows from the table. At no load MD carries only the replica of the divider's 11 uA, some tens of nA, so Mz is in weak inversion and shares the current with rz1. Rz is then 20.1 kOhm (typ), 27.0 kOhm (slow) and 7.8 kOhm (fast, 85 C), and rz1 holds it near the output pole. From 0.1 mA up MD carries the replica current alone and Mz sets Rz, 3.1 to 4.3 kOhm at 0.1 mA, about 0.75 kOhm at 1 mA and 113 to 123 Ohm at 20 mA. rz1 then carries under 8% of the current at 0.1 mA and 0.2% at 20 mA.

Without the feed-forward capacitor the worst margin over the specification's cases is 51.3 degrees (fast and typ, 20 mA, 100 pF) against 78.9 degrees with it, so at 20 mA the capacitor adds about 30 degrees. The unity-gain frequency of 10 to 11 MHz there lies above the pole of the divider's source impedance at fb against the amplifier's input, and Cff cancels that pole. Below 1 mA the loop is slow enough that the capacitor adds at most 3 degrees.

## Fixed nulling resistor

`make fixed-rz` replaces the whole nulling network (Mz and rz1) by one rhigh resistor on patched copies, for nine values log-spaced from 0.5 to 70 kOhm, and runs each value and Mz through the loop-gain bench (the 24 cases above at each corner) and the no-load bench (next section) at typ, slow and fast (build/char/fixed_rz.txt). The figures are from the sources of d7508d7, with the limiter in the core. The resistors run on the schematic, and Mz on the schematic and with every block extracted. The worst margin is over the specification's 18 cases. The no-load margins are the least over the corners at 0 and 100 pF, and the no-load figures are the largest excursion after either edge and the ringing from 2 to 5 us after it.

| Nulling | Worst margin (deg) | Where | No load, 0 pF (deg) | No load, 100 pF (deg) | No-load excursion (mV) | No-load ringing (mV) | Fails |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Mz, extracted | 74.9 | fast, 0.1 mA, 100 pF | 70.5 (slow) | 50.5 (typ) | 81.6 | 1.29 | none |
| Mz, schematic | 76.1 | fast, 0.1 mA, 100 pF | 79.4 (slow) | 51.3 (typ) | 76.9 | 0.87 | none |
| 0.5 kOhm | 68.4 | fast, 0.1 mA, 100 pF | 68.8 (typ) | 28.0 (typ) | 83.1 | 16.55 | no-load ringing |
| 0.927 kOhm | 69.7 | fast, 0.1 mA, 100 pF | 70.1 (typ) | 28.6 (typ) | 82.2 | 15.72 | no-load ringing |
| 1.72 kOhm | 72.0 | fast, 0.1 mA, 100 pF | 72.4 (typ) | 29.8 (typ) | 80.7 | 14.29 | no-load ringing |
| 3.19 kOhm | 61.6 | typ, 20 mA, 100 pF | 76.5 (typ) | 32.0 (typ) | 78.8 | 11.95 | no-load ringing |
| 5.92 kOhm | 47.6 | typ, 20 mA, 100 pF | 84.1 (typ) | 35.9 (typ) | 77.3 | 8.54 | no-load ringing |
| 11 kOhm | 40.6 | fast, 20 mA, 100 pF | 97.3 (typ) | 42.7 (typ) | 75.9 | 4.45 | phase margin, no-load ringing |
| 20.4 kOhm | 34.0 | slow, 1 mA, 100 pF | 96.4 (slow) | 51.9 (typ) | 77.6 | 1.07 | phase margin |
| 37.7 kOhm | 26.6 | fast, 1 mA, 100 pF | 57.6 (slow) | 50.6 (slow) | 83.2 | 0.50 | phase margin |
| 70 kOhm | 21.3 | typ, 0.1 mA, 100 pF | 42.7 (slow) | 31.2 (slow) | 87.1 | 1.41 | phase margin |

Every fixed value fails one of the two goals. The values up to 5.92 kOhm hold the margin (72.0 degrees at best, at 1.72 kOhm) but leave the output ringing 8.5 to 16.6 mV at no load, against the project's 2 mV row, because the zero then lies far above the output pole there. From 11 kOhm up the zero comes down to the output pole at no load, but at 1 and 20 mA a large Rz forms a pole with the pass gate's capacitance near the unity-gain frequency, and the margin falls to 40.6 degrees or less. The values that meet the ringing row (20.4 and 37.7 kOhm) give 34.0 and 26.6 degrees at best. Mz meets both with 74.9 degrees and 1.29 mV with every block extracted. The excursion row (150 mV) is met by every value, so the ringing and the margin decide. The limiter stays idle in both benches, since the arm holds it off at no load and the loop-gain bench has no transient.

## No load

The noload bench puts only the divider on vout, steps a load of 0.1 mA on and off with 100 ns edges, and reads the largest excursion after each edge and the ringing from 2 to 5 us after it, as well as the settled ripple (the project's rows no_load_step, no_load_ringing and no_load_ripple). With no load the pass device carries the divider's 11 uA. With every block extracted (`make fixed-rz`, Mz extracted, sources of d7508d7) the excursion is 81.6 mV at most (typ, 0 pF), the ringing 1.29 mV at most (typ, 100 pF) and the ripple under 0.001 mV. The no-load margin is 50.5 degrees or more at 100 pF and 70.5 degrees or more at 0 pF, with Rz set by rz1 (loop gain above). The limiter stays idle in this bench.

The supply-rejection stretch row (30 dB at 100 kHz and 20 mA) and the quiescent stretch row (30 uA) are met at every corner in the CI run in the README.

## Release and the overshoot limiter

The project's row release_overshoot runs the loadstep bench from no load up to 20 mA and back to no load, the divider alone, with 1 us and 300 ns edges at 0 and 100 pF (`light = 0`). The figures are from the sources of 543cd61, every block extracted, in mV (the same as the CI run in the README).

| Corner | 1 us, 0 pF | 1 us, 100 pF | 300 ns, 0 pF | 300 ns, 100 pF |
| --- | --- | --- | --- | --- |
| typ | 59.6 | 55.6 | 67.7 | 64.0 |
| slow | 70.7 | 61.0 | 87.2 | 72.5 |
| fast | 53.0 | 52.5 | 56.9 | 56.8 |

Before the limiter the same release overshot 172.8 mV at typ and 0 pF with 1 us edges and 205.0 mV with 300 ns edges (extracted, the review of ee83144), and 181.9 and 215.6 mV on the schematic. The 0.1 to 20 mA step with 300 ns edges now overshoots 87.3 mV at worst (slow, 0 pF), against 151.8 mV at fast before. The same runs print the undershoot of the step from no load to 20 mA that precedes each release, 187.6 to 250.3 mV with 1 us edges and 272.6 to 347.7 mV with 300 ns edges, which no row holds (datasheet, known limits).

The attempts behind the limiter's sizes are in the design failures ("Release to no load overshot 182 mV" and "Limiter trip of 7 mV at fast"). Its trip was measured on the limiter alone (schematic, mirror node at 0.5 V so that the arm is on) as a DC sweep of an offset in series with its 1 MOhm resistor, which moves the gain device's gate against its diode. It is 12 mV at every corner (11.5, 11.8 and 12.6 mV at fast, slow and typ) with a sigma of 2.1 mV over 24 mismatch seeds at each corner. The release depends on the trip, since the limiter must fire on the slow rise before the spike. Over 20 mismatch seeds at each of slow and typ (300 ns, 0 pF, every block extracted, the release row with samples in a patched copy of the configuration) it overshoots 43 to 138 mV, with seven seeds above 100 mV.

## Start-up against the vin ramp

`make startup-ramps` runs the start-up bench at 0 pF with vin ramps from 50 ns to 300 us at the three corners, every block extracted (sources of 543cd61, build/char/startup_ramps.txt). Settling is timed from the start of the ramp, so the ramps above 10 us settle after the ramp ends, and the start-up row (20 us) holds the 1 us ramp only.

| Ramp | Peak, typ (V) | Peak, slow (V) | Peak, fast (V) | Settling, slow (us) |
| --- | --- | --- | --- | --- |
| 50 ns | 0.910 | 0.904 | 0.934 | 9.1 |
| 300 ns | 0.910 | 0.904 | 0.909 | 9.2 |
| 1 us | 0.910 | 0.904 | 0.909 | 9.4 |
| 3 us | 0.910 | 0.904 | 0.909 | 9.9 |
| 5 us | 0.910 | 0.904 | 0.934 | 10.5 |
| 7 us | 0.910 | 0.904 | 0.957 | 11.0 |
| 10 us | 0.921 | 0.905 | 0.957 | 11.6 |
| 14 us | 0.927 | 0.908 | 0.953 | 11.5 |
| 20 us | 0.924 | 0.917 | 0.947 | 20.0 |
| 30 us | 0.923 | 0.916 | 0.942 | 27.7 |
| 50 us | 0.920 | 0.913 | 0.938 | 43.6 |
| 100 us | 0.914 | 0.906 | 0.935 | 81.1 |
| 300 us | 0.907 | 0.901 | 0.930 | 243.4 |

From about 5 us the soft-start has finished before vin can carry the output, so vout follows vin until the amplifier has the headroom to lift the gate, near vin = 1.0 V at fast. The review of ee83144 found 1.0010 V there with a 7 us ramp. The replica bound brings it to 0.957 V, and the peak falls again for slower ramps, where the amplifier has more time. Before the bound, with the limiter in place, the schematic gave 0.992 V (fast, 7 us).

## Without iref

`make no-iref` powers the regulator up with the iref pin open, vref present through 10 kOhm, 9 kOhm (0.1 mA) and 100 pF on vout, and reads the last 0.2 ms of a 4 ms run, with the extracted core (build/char/no_iref_CORNER.txt). nbias stays within 8 mV of gnd, so every bias current is a leakage.

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| vout | 0.479 V | 0 V | 0.895 V |
| supply current, load included | 60.4 uA | 1.4 nA | 137.4 uA |
| ground current of the IP | 7.2 uA | 0.5 nA | 37.9 uA |
| vin minus pass gate | 250 mV | 0.5 mV | 151 mV |

At fast the output still ends near 0.9 V and at typ near 0.48 V, each held by a balance of leakages that no bench loads or steps. At the slow corner vout falls to 0 V with the pass gate at vin. The output is therefore undefined until iref is present, and the system must supply iref before it relies on vout.

## Crossings

`make crossings` runs dropout, loop gain (0.1 mA with 100 pF, 20 mA with 0 pF, each with iref at 0.8, 1 and 1.2 uA), load step (1 us and 300 ns edges and the release to no load), start-up (with the slower ramps), no load and the self-test at four crossings, with every block of the regulator from its extraction as in signoff's rows (sources of 543cd61, build/char/crossings_*.txt). Every row that these benches carry is met at each crossing.

| Crossing | Dropout | Margin, 0.1 mA, 100 pF | Margin, 20 mA, 0 pF | Undershoot, 1 us | Overshoot, 1 us | Undershoot, 300 ns | Overshoot, 300 ns | Release to no load | Start-up, settle and peak | Peak, slower ramps | No-load excursion and ringing | Self-test |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 85 C, 1.1 V, bcs | -0.48 mV | 72.3 deg | 80.2 deg | 95.6 mV | 55.3 mV | 148.2 mV | 59.9 mV | 59.9 mV | 5.3 us, 0.908 V | 0.959 V | 47.8 mV, 0.02 mV | passes |
| ss, -20 C, 1.32 V, wcs | -0.69 mV | 86.0 deg | 85.8 deg | 64.8 mV | 69.4 mV | 105.6 mV | 78.3 mV | 78.2 mV | 9.3 us, 0.906 V | 0.916 V | 69.6 mV, 1.25 mV | passes |
| ff, 85 C, 1.32 V, wcs | -0.60 mV | 79.2 deg | 83.6 deg | 95.2 mV | 41.2 mV | 148.1 mV | 46.7 mV | 46.8 mV | 9.0 us, 0.904 V | 0.937 V | 50.0 mV, 0.08 mV | passes |
| ss, -20 C, 1.1 V, bcs | -0.66 mV | 78.3 deg | 82.7 deg | 65.8 mV | 78.7 mV | 107.5 mV | 106.6 mV | 126.5 mV | 4.9 us, 0.907 V | 0.914 V | 60.2 mV, 0.23 mV | passes |

Dropout is read at 1.1 V at every crossing, as its row asks. The margins are the least over the three iref values. The load-step, release and no-load figures are the worst of 0 and 100 pF and of both edges. The self-test's supply current of each step lies within 5.7% of its sinks at every crossing, the most at ff, 85 C, 1.1 V. Its check phase passes at every crossing, with 0.48 to 0.58 mA drawn on average and vout at most 0.943 V after the phase. The release's worst case, 126.5 mV at ss, -20 C, 1.1 V with bcs passives (300 ns, 0 pF), is the limiter's least margin of any run with the nominal devices. The earlier crossing run at 0d303af, before the limiter, missed the 300 ns overshoot at ff, 85 C, 1.32 V with wcs passives (154.2 mV), which is now 46.7 mV.

The sinks alone are run at the four crossings by `make sink-currents` (see the sinks section), and every edge lies within 2 to 3 us.

## Drawing cost

The rows that the layout moves most were run with every block as schematic (`make drawing-cost` at e824ce4) and set against the same rows of signoff's run, where every block is extracted (CI run of 6fc9eef). Both use the top-level deck with the drawn assembly's wiring and strap resistance, so the difference is the blocks' own layout. Each figure is the worst of its row at the corner.

| Row | Corner | Schematic | Extracted | Cost |
| --- | --- | --- | --- | --- |
| phase margin (deg) | typ | 80.5 | 79.1 | -1.4 |
| | slow | 84.6 | 84.2 | -0.4 |
| | fast | 75.4 | 74.0 | -1.4 |
| load regulation (mV/mA) | typ | 0.010 | 0.010 | 0 |
| | slow | 0.016 | 0.016 | 0 |
| | fast | 0.023 | 0.023 | 0 |
| load-step undershoot, 1 us edges (mV) | typ | 80.2 | 81.3 | +1.1 |
| | slow | 63.1 | 64.1 | +1.0 |
| | fast | 94.4 | 95.0 | +0.5 |
| load-step overshoot, 1 us edges (mV) | typ | 101.0 | 98.1 | -2.9 |
| | slow | 82.6 | 80.8 | -1.8 |
| | fast | 114.5 | 111.3 | -3.1 |
| load-step undershoot, 300 ns edges (mV) | typ | 122.5 | 127.4 | +4.9 |
| | slow | 99.2 | 104.3 | +5.1 |
| | fast | 142.1 | 145.2 | +3.1 |
| load-step overshoot, 300 ns edges (mV) | typ | 138.7 | 132.7 | -6.0 |
| | slow | 114.8 | 110.1 | -4.7 |
| | fast | 158.7 | 151.8 | -6.8 |

The drawing costs about 1.4 degrees of margin and nothing in load regulation. The undershoot grows by up to 5 mV and the overshoot shrinks by up to 7 mV. The extracted pass gate carries more capacitance than the schematic's single instance with ng = 880: 0.88 pF more from the fingers modelled one by one (4.87 against 3.99 pF at 0.5 V, the folding note in the design failures) and 0.27 pF of gate wiring to vin and vout. A slower gate is the likely cause of both shifts, but it was not tested on its own. On the whole extracted regulator the phase margin is 73.8 degrees (fast, 0.1 mA, 100 pF, `signoff run signoff/regulator.toml`), 0.2 degrees below the rows that join the extracted blocks in the top-level deck.

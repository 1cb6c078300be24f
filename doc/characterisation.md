# Characterisation

These runs lie outside the signoff rows. They are make targets, and each writes its figures to build/char/. The pass device and window comparator figures are from `make pass-corners window-response` on the schematic of an earlier revision, whose pass device and window comparator are unchanged. The sink figures are from `make sink-currents sink-leakage` on the schematic of this revision. The loop, no-load, no-iref, crossing and line-step figures are from `make loop-margins fixed-rz no-feedforward no-iref crossings line-fast-edges` on the sources of the revision before the sinks' fall path changed, except the loop-gain runs (`make loop-margins fixed-rz no-feedforward`), which were run again on this revision. The sinks are disabled in all of those benches except the self-test, whose crossing record was also run again. Where the core takes part, each says whether it is the extracted layout or the schematic.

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
| typ | 0.101 to 0.103 | 0.995 to 1.019 | 3.980 to 4.076 | 14.94 to 15.30 | 2.46 to 2.53 | 2.44 to 2.48 | 524 |
| slow | 0.099 to 0.101 | 0.983 to 1.006 | 3.931 to 4.021 | 14.74 to 15.08 | 2.55 to 2.77 | 2.71 to 2.86 | 343 |
| fast | 0.102 to 0.105 | 1.003 to 1.029 | 4.017 to 4.118 | 15.13 to 15.52 | 2.28 to 2.43 | 2.14 to 2.33 | 735 |
| ff, 85 C, 1.1 V, bcs | 0.102 to 0.105 | 1.003 to 1.029 | 4.016 to 4.118 | 15.13 to 15.52 | 2.30 to 2.46 | 2.20 to 2.40 | 521 |
| ss, -20 C, 1.32 V, wcs | 0.099 to 0.101 | 0.983 to 1.006 | 3.931 to 4.021 | 14.74 to 15.08 | 2.53 to 2.74 | 2.55 to 2.69 | 555 |
| ff, 85 C, 1.32 V, wcs | 0.101 to 0.104 | 0.989 to 1.012 | 3.962 to 4.055 | 14.96 to 15.32 | 2.71 to 2.79 | 2.51 to 2.63 | 703 |
| ss, -20 C, 1.1 V, bcs | 0.100 to 0.102 | 0.991 to 1.016 | 3.962 to 4.061 | 14.86 to 15.23 | 2.30 to 2.38 | 2.38 to 2.41 | 376 |

Every sink is within 3.5% of its value, and every edge is within 2 to 3 us. The fall is set by a discharge current that each sink's own reference generates, so it no longer follows the sink's threshold. The largest move of one sink while another switches reads 0, because this bench holds vout, vin and gnd with ideal sources. Coupling through the supplies is seen only in the whole-circuit test, where the supply current of every step was within 6% of its sinks at all three corners.

`make sink-leakage` leaves every sink disabled at the hot corners (build/char/sink_leakage_CORNER.txt). At ff and 85 C the disabled sinks draw 21.6 to 23.2 uA from vout at 0.9 to 1.0 V, with the test references on or off. With the references on, each gate rests below 0.9 mV and the fall generators and park switches add 8 uA to the vin current (48.2 uA in all at fast). With them off, every gate is below 10 uV.

## Window comparator

`make window-response` steps each tap from 60 mV on the safe side to 20 mV beyond its threshold and back, through 100 kOhm with 10 ns edges, with vref through 10 kOhm (build/char/window_CORNER.txt).

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| uv asserts (ns) | 100 | 99 | 103 |
| uv releases (ns) | 73 | 64 | 85 |
| ov asserts (ns) | 108 | 107 | 109 |
| ov releases (ns) | 143 | 136 | 152 |
| supply current, both idle (uA) | 4.46 | 4.16 | 4.75 |

## Window trip points

The project's rows window_uv_trip and window_ov_trip run the window comparator with the divider, vref through 10 kOhm and the comparators' input cells as load, while vout ramps at 1 mV/us (benches/window_trip.sp). Over 40 mismatch seeds at the slow corner in `signoff run signoff/gaynor.toml`, uv asserts at -8.06 to -7.83% and ov at +8.15 to +8.52% of 0.9 V, against the ladder's -7.89% and +8.25%. A one-unit slip of the uv tap, or of the ov tap toward gnd, stays inside the 7 to 9% band. The ov tap moved one unit toward vout, or any tap moved two units, leaves it.

## Open rst_n and the iref pin

The project's rows open_reset_enables and open_reset_done power the whole circuit up with rst_n connected to nothing, while the tester clocks and sends the key (benches/reset_open.sp). The on-chip pull-down holds the pin at 5.1 mV or less and every internal enable below 0.003% of vin at the three corners. Verilator starts its flip-flops at zero, so this run shows that the key is refused, not that a random power-up state is cleared. The Icarus reset test of the row sequencer_reset starts from unknown flip-flops and covers that part.

The psr bench prints v(iref) at every corner. With 1 uA the pin sits at 0.74 V at slow (ss, -20 C, 1.1 V), 0.60 V at typ and 0.44 V at fast, so a source powered from vin keeps 0.36 V of compliance.

## Line step with fast edges

The row holds the line step with 1 us edges. `make line-fast-edges` runs the same bench with 100 ns edges at the typical and fast corners, with the extracted core (build/char/linestep_fast_edges.txt). The loop cannot follow such an edge, so the output moves beyond the window comparator's 72 mV in most cases.

| Load | Overshoot, typ | Undershoot, typ | Overshoot, fast | Undershoot, fast |
| --- | --- | --- | --- | --- |
| 0.1 mA | 86 mV | 71 mV | 89 mV | 76 mV |
| 20 mA | 89 mV | 92 mV | 94 mV | 96 mV |

## Loop gain

`make loop-margins` runs the Tian probe bench at the three corners with no load added to the specification's 0.1, 1 and 20 mA, at 0 and 100 pF, once with the extracted core (build/char/loop_margins.txt) and once with its schematic (loop_margins_schematic.txt). `make fixed-rz` replaces Mz by a fixed 1.06 kOhm, its typical value at 20 mA, and `make no-feedforward` removes the 2 pF capacitor from vout to fb. Both apply a patch (char/) to a copy of the sources and run the schematic, so they compare with the schematic column. Rz is the drop across Mz for a test current into cx.

| Corner | Load | Cload | Rz (kOhm) | Unity gain (MHz) | Adaptive, extracted | Adaptive, schematic | Fixed 1.06 kOhm | No feed-forward |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | none | 0 pF | 7.10 | 3.5 | 37.9 | 38.0 | 10.2 | 6.8 |
| typ | 0.1 mA | 0 pF | 6.52 | 5.7 | 106.9 | 107.7 | 82.7 | 56.3 |
| typ | 1 mA | 0 pF | 4.29 | 4.5 | 104.9 | 105.6 | 88.2 | 54.4 |
| typ | 20 mA | 0 pF | 1.05 | 3.6 | 88.1 | 88.6 | 88.6 | 44.2 |
| typ | none | 100 pF | 7.10 | 0.9 | 9.1 | 9.3 | 3.1 | -6.5 |
| typ | 0.1 mA | 100 pF | 6.52 | 3.4 | 56.7 | 57.2 | 44.7 | 19.1 |
| typ | 1 mA | 100 pF | 4.29 | 4.5 | 95.6 | 96.2 | 80.5 | 48.0 |
| typ | 20 mA | 100 pF | 1.05 | 3.6 | 87.3 | 87.8 | 87.8 | 43.6 |
| slow | none | 0 pF | 7.67 | 3.8 | 42.1 | 42.4 | 9.1 | 9.5 |
| slow | 0.1 mA | 0 pF | 7.07 | 7.9 | 108.5 | 109.1 | 85.4 | 57.1 |
| slow | 1 mA | 0 pF | 4.58 | 5.0 | 110.8 | 111.6 | 90.2 | 54.3 |
| slow | 20 mA | 0 pF | 1.08 | 3.5 | 90.2 | 90.7 | 90.6 | 43.7 |
| slow | none | 100 pF | 7.67 | 1.0 | 9.6 | 9.8 | 1.7 | -9.7 |
| slow | 0.1 mA | 100 pF | 7.07 | 4.2 | 61.9 | 62.6 | 50.3 | 22.7 |
| slow | 1 mA | 100 pF | 4.58 | 5.1 | 102.0 | 102.6 | 83.7 | 49.2 |
| slow | 20 mA | 100 pF | 1.08 | 3.5 | 89.5 | 90.0 | 89.9 | 43.2 |
| fast | none | 0 pF | 6.59 | 2.9 | 86.2 | 86.8 | 69.4 | 50.9 |
| fast | 0.1 mA | 0 pF | 6.11 | 4.3 | 101.6 | 102.3 | 81.3 | 55.4 |
| fast | 1 mA | 0 pF | 4.07 | 3.9 | 99.2 | 99.9 | 86.1 | 53.5 |
| fast | 20 mA | 0 pF | 1.03 | 3.4 | 86.0 | 86.5 | 86.7 | 44.7 |
| fast | none | 100 pF | 6.59 | 1.0 | 57.8 | 58.2 | 54.1 | 42.1 |
| fast | 0.1 mA | 100 pF | 6.11 | 2.9 | 55.8 | 56.4 | 45.6 | 21.0 |
| fast | 1 mA | 100 pF | 4.07 | 3.9 | 89.6 | 90.2 | 77.7 | 46.2 |
| fast | 20 mA | 100 pF | 1.03 | 3.4 | 85.1 | 85.7 | 85.8 | 44.0 |

Margins are in degrees. Over the specification's cases the adaptive network holds 55.8 degrees at worst on the extracted core (fast, 0.1 mA, 100 pF). At typ, 0.1 mA and 100 pF it holds 56.7 degrees, where the fixed resistor gives 44.7 degrees, below the specification's 45. The two agree at 20 mA, where Rz equals the fixed value. Rz falls from 6.1 to 7.1 kOhm at 0.1 mA to 1.0 to 1.1 kOhm at 20 mA. Below about 1 mA the 4.5 uA floor current dominates MD's current, so Rz stops rising and stays at 6.6 to 7.7 kOhm at no load.

With Cc at 5.5 pF the unity-gain frequency sits near the pole of the divider's source impedance at fb, so the loop now rests on the feed-forward capacitor. Without it the worst margin is 19 degrees. The capacitor is a MIM of the divider and its ratio to the ladder's capacitance does not vary with process.

Extraction of the core costs 0.5 to 0.7 degrees, mostly through 102 fF of wiring on gate and 47 fF on cx.

## No load

With only the divider on vout, the pass device carries the divider's 2 uA and the floor current, 6.5 uA in all. The margin is 38 to 86 degrees at 0 pF and 9 to 58 degrees at 100 pF. The low figure at 100 pF comes from the output pole, which at 6.5 uA lies near 0.3 MHz, below the unity-gain frequency of 0.9 to 1.1 MHz. The loop is stable but poorly damped there, and the project's row no_load_ripple holds the settled output to 2 mV peak to peak (signoff run). The no-load output sits 1 to 10 mV above 0.9 V, the most at fast, where the pass device's leakage exceeds the load.

The supply-rejection stretch row misses at the slow corner (signoff run), although it rose from 23 dB with the 16 pF capacitor.

## Without iref

`make no-iref` powers the regulator up with the iref pin open, vref present through 10 kOhm, 9 kOhm (0.1 mA) and 100 pF on vout, and reads the last 0.2 ms of a 4 ms run, with the extracted core (build/char/no_iref_CORNER.txt). nbias stays within 15 mV of gnd, so every bias current is a leakage.

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| vout | 0.891 V | 0 V | 0.888 V |
| supply current, load included | 102.4 uA | 1.5 nA | 125.3 uA |
| ground current of the IP | 3.4 uA | 0.5 nA | 26.6 uA |
| vin minus pass gate | 280 mV | 0.6 mV | 148 mV |

At typ and fast the output still ends near 0.89 V, held by a balance of leakages that no bench loads or steps. At the slow corner vout stays near 0.66 V for about 0.5 ms and then falls to 0 V, with the pass gate at vin. The output is therefore undefined until iref is present, and the system must supply iref before it relies on vout.

## Crossings

`make crossings` runs dropout, loop gain (0.1 mA with 100 pF, 20 mA with 0 pF), load step, start-up, no load and the self-test at four crossings, with the extracted core (build/char/crossings_*.txt). Every row that these benches carry is met at each crossing.

| Crossing | Dropout | Margin, 0.1 mA, 100 pF | Margin, 20 mA, 0 pF | Undershoot | Overshoot | Start-up, settle and peak | No-load ripple and level | Self-test |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 85 C, 1.1 V, bcs | -5.1 mV | 59.7 deg | 86.5 deg | 94.6 mV | 110.3 mV | 3.8 us, 0.899 V | under 1 nV, 0.908 V | passes |
| ss, -20 C, 1.32 V, wcs | -2.2 mV | 60.6 deg | 90.2 deg | 60.5 mV | 75.6 mV | 9.3 us, 0.900 V | under 1 nV, 0.901 V | passes |
| ff, 85 C, 1.32 V, wcs | -5.0 mV | 65.1 deg | 88.5 deg | 91.8 mV | 109.4 mV | 7.3 us, 0.896 V | under 1 nV, 0.907 V | passes |
| ss, -20 C, 1.1 V, bcs | -2.2 mV | 56.8 deg | 87.8 deg | 63.3 mV | 78.0 mV | 4.8 us, 0.900 V | under 1 nV, 0.901 V | passes |

Dropout is read at 1.1 V at every crossing, as its row asks. The undershoot and overshoot are the worse of 0 and 100 pF. The self-test's supply current of each step lies within 3.4% of its sinks at every crossing, the most at ff, 85 C, 1.1 V in the third step. Before the sinks' fall path changed it was 8.3%, at ff with wcs passives in the last step, where the 15 mA sink was still falling.

The sinks alone are run at the four crossings by `make sink-currents` (see the sinks section), and every edge lies within 2 to 3 us.

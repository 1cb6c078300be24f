# Characterisation

These runs lie outside the signoff rows. They are make targets on the schematic, and each writes its figures to build/char/. The figures below are from the runs of `make pass-corners sink-currents window-response line-fast-edges` on the sources of this revision.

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

`make sink-currents` holds vout at 0.8, 0.9 and 1.0 V with a bench source, feeds each reference pin 10 uA, and switches the enables in the test's order (build/char/sinks_CORNER.txt). Currents are the ranges over the three output voltages, and edges are 10 to 90%.

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| bleed (mA) | 0.101 to 0.103 | 0.099 to 0.101 | 0.102 to 0.105 |
| 1 mA sink (mA) | 0.995 to 1.019 | 0.983 to 1.006 | 1.004 to 1.030 |
| 4 mA sink (mA) | 3.980 to 4.076 | 3.931 to 4.021 | 4.020 to 4.122 |
| 15 mA sink (mA) | 14.94 to 15.31 | 14.74 to 15.08 | 15.14 to 15.53 |
| rise, 1, 4 and 15 mA (us) | 2.46 to 2.53 | 2.55 to 2.77 | 2.28 to 2.43 |
| fall, 1, 4 and 15 mA (us) | 2.51 to 2.56 | 2.50 to 2.63 | 2.53 to 2.76 |
| headroom of the reference pins (mV) | 524 | 337 | 734 |

Every sink is within 3.5% of its value, and every edge is within 2 to 3 us. The largest move of one sink while another switches reads 0, because this bench holds vout, vin and gnd with ideal sources; coupling through the supplies is seen only in the whole-circuit test, where the supply current of every step was within 6% of its sinks at all three corners. The crossings with passives against the transistors were run once on this bench, in plain ngspice on the deck that signoff writes: the fall edge is 3.8 to 4.0 us at ff with wcs passives and 1.65 us at ss with bcs passives, outside 2 to 3 us, and this is listed in signoff/pending.

## Window comparator

`make window-response` steps each tap from 60 mV on the safe side to 20 mV beyond its threshold and back, through 100 kOhm with 10 ns edges, with vref through 10 kOhm (build/char/window_CORNER.txt).

| Figure | typ | slow | fast |
| --- | --- | --- | --- |
| uv asserts (ns) | 100 | 99 | 103 |
| uv releases (ns) | 73 | 64 | 85 |
| ov asserts (ns) | 108 | 107 | 109 |
| ov releases (ns) | 143 | 136 | 152 |
| supply current, both idle (uA) | 4.46 | 4.16 | 4.75 |

## Line step with fast edges

The row holds the line step with 1 us edges. `make line-fast-edges` runs the same bench with 100 ns edges at the typical and fast corners (build/char/linestep_fast_edges.txt). The loop cannot follow such an edge, so the output moves well outside the window comparator's 72 mV.

| Load | Overshoot, typ | Undershoot, typ | Overshoot, fast | Undershoot, fast |
| --- | --- | --- | --- | --- |
| 0.1 mA | 135 mV | 79 mV | 134 mV | 91 mV |
| 20 mA | 149 mV | 151 mV | 151 mV | 152 mV |

## Not run yet

Loop gain at no load, the behaviour without iref, and the crossings of the other blocks (slow and cold, fast and hot at 1.1 V, passives against transistors) are not run yet. Each stands in signoff/pending.

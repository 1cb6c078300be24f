# Pass device

The pass device is an sg13_lv_pmos of 4.4 mm width and 0.15 um length, drawn as 880 fingers of 5 um. Its source and bulk are on vin and its drain is vout. A replica of two such fingers (10 um, a geometric ratio of 440) shares the gate and feeds rep, which the miller block pulls down through an NMOS diode. A PMOS of 0.15 um by 10 um from vin to the gate, with its own gate on vout, holds the pass gate at vin when the regulator has no bias.

| Port | Function |
| --- | --- |
| vin | source and bulk of every device |
| gate | pass and replica gate, driven by the error amplifier |
| vout | pass drain |
| rep | replica drain, about 0.45 V in operation |

## Width and length

The width must give 25 mA at VSG 0.65 V and VSD 0.2 V at ss, -20 C and vin 1.1 V, and must leak less than 50 uA at VSG 30 mV and VSD 0.42 V at ff, 85 C and vin 1.32 V. The sweep runs a 4.4 mm device of 880 fingers at each length, because current scales with width at a fixed finger width. The two right-hand columns give the width range that each length allows. The gate capacitance is taken at 1 MHz with vout held, at the gate voltage that gives 0.1 mA and 20 mA, so it holds Cgs, Cgd and Cgb but no Miller multiplication.

| L (um) | Drive at 4.4 mm (mA) | Leakage at 4.4 mm (uA) | Cgate, 0.1 mA, ss (pF) | Cgate, 20 mA, ss (pF) | Cgate, 0.1 mA, ff (pF) | Cgate, 20 mA, ff (pF) | Least W for 25 mA (mm) | Greatest W for 50 uA (mm) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.13 | 26.57 | 13.74 | 3.95 | 5.22 | 3.93 | 5.08 | 4.14 | 16.0 |
| 0.14 | 27.35 | 10.80 | 4.07 | 5.65 | 4.07 | 5.49 | 4.02 | 20.4 |
| 0.15 | 27.80 | 8.98 | 4.19 | 6.08 | 4.20 | 5.89 | 3.96 | 24.5 |
| 0.16 | 28.00 | 7.76 | 4.32 | 6.51 | 4.34 | 6.30 | 3.93 | 28.4 |
| 0.18 | 27.95 | 6.22 | 4.56 | 7.35 | 4.60 | 7.09 | 3.94 | 35.4 |
| 0.20 | 27.54 | 5.29 | 4.81 | 8.17 | 4.85 | 7.88 | 3.99 | 41.6 |
| 0.25 | 25.87 | 4.04 | 5.42 | 10.23 | 5.48 | 9.85 | 4.25 | 54.5 |

At ss and -20 C the drive hardly depends on length between 0.14 and 0.20 um, while leakage falls and gate capacitance rises with length. The leakage end is far from binding at any length in the table, so the choice is set by drive and gate capacitance. At 0.15 um the device gives 27.8 mA (11% above the bound) and leaks 9.0 uA. A length of 0.16 um would give 0.7% more drive and 14% less leakage for 7% more gate capacitance at 20 mA, which is no clear gain. A length of 0.13 um is worse at both ends. The design therefore keeps 4.4 mm and 0.15 um.

## Design figures

| Figure | ss, -20 C, 1.1 V | tt, 27 C, 1.2 V | ff, 85 C, 1.32 V |
| --- | --- | --- | --- |
| drive at VSG 0.65 V, VSD 0.2 V (mA) | 27.80 | 62.34 | |
| leakage at VSG 30 mV, VSD 0.42 V (uA) | | 0.111 | 8.98 |
| leakage at VSG 0, VSD 0.42 V (uA) | | 0.050 | 4.64 |
| gate current with the gate at 0.45 V (nA) | 1.44 | 10.4 | 95.8 |
| VSG at 0.1 mA (V) | 0.401 | 0.279 | 0.138 |
| VSG at 20 mA (V) | 0.622 | 0.530 | 0.427 |
| gate capacitance at 0.1 mA (pF) | 4.23 | 4.24 | 4.24 |
| gate capacitance at 20 mA (pF) | 6.11 | 6.02 | 5.93 |
| I_pass/I_rep at 0.1 mA | 297 | 321 | 341 |
| I_pass/I_rep at 1 mA | 289 | 317 | 339 |
| I_pass/I_rep at 20 mA | 318 | 342 | 359 |

Both benches hold vout at 0.9 V, so at the typical corner VSD is 0.3 V for drive and leakage alike. The gate current is what the error amplifier must sink, and it is the pull-up current together with the gate leakage of the pass device.

The replica ratio is taken with rep at 0.45 V and vout at 0.9 V. It lies 20 to 35% below the geometric 440 because the replica runs at 0.45 V more VSD than the pass device, and drain-induced barrier lowering at 0.15 um raises its current. The tracking diode of the miller block is two such fingers as well, so it runs at the replica's current density, and the loop-gain bench reports the Rz that results. The replica branch costs about 2 × 20 mA / 318, or 126 uA, at full load. Over 40 mismatch samples at the slow corner the ratio has a standard deviation of 22.5 at 0.1 mA, 19.3 at 1 mA and 7.4 at 20 mA.

## Without bias

With no bias the gate is held only by the pull-up. At ff, 85 C and 1.32 V the gate stays 16 mV below vin, and vout falls to 0.09 V with the 0.1 mA minimum load (9 kOhm) and the divider. With the divider alone, the 4.6 uA that the pass device leaks at VSG 0 exceeds the divider current, so vout rises to 1.29 V. At the typical corner vout falls to 0.9 mV and 43 mV in the same two cases.

## Crossings

| Case | Command | Result |
| --- | --- | --- |
| ss, 85 C, 1.1 V | `signoff sim char/pass.toml pass_drive --corner slow --at temp=85` | drive 41.0 mA |
| ff, 85 C, 1.1 V | `signoff sim char/pass.toml pass_leak --corner fast --at vdd=1.1` | leakage 7.8 uA at VSD 0.2 V, vout without bias and load 1.07 V |

The slow, cold corner is the drive end and the fast, hot, high-input corner is the leakage end.

## Runs

| Figures | Command |
| --- | --- |
| ss columns, drive column of the length table | `signoff sim char/pass.toml pass_drive --corner slow` |
| ff columns, leakage column of the length table | `signoff sim char/pass.toml pass_leak --corner fast` |
| tt column | the same two commands with `--corner typ` |
| replica ratio spread | `signoff sim char/pass.toml pass_drive --corner slow --samples 40` |

`make -f mk/pass.mk pass-corners` runs the slow drive and the fast leakage benches, writes every figure to build/char/pass.txt, and fails if one is missing.

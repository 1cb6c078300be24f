# Gaynor datasheet

Gaynor is a capacitor-less 0.9 V low-dropout regulator in IHP SG13G2 for the always-on digital core of a power-management chip. It delivers up to 20 mA from a 1.1 to 1.32 V input into a 100 pF on-chip load, from -20 to 85 C, and needs no external capacitor. A PMOS pass device is driven by a cascoded NMOS-input error amplifier. The loop is stabilised by Miller compensation through a PMOS in triode beside a fixed resistor. The PMOS's gate tracks the pass device, so the nulling resistance follows the pass device's 1/gm from 0.1 to 20 mA, and the resistor holds it at no load. An overshoot limiter discharges vout for about a microsecond when a release to no load outruns the loop. A production test mode, entered by a serial key, steps internal sinks of 1, 4 and 15 mA and checks vout with a window comparator at -8% and +8%, through an on-chip sequencer.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| input vin | 1.1 | 1.2 | 1.32 | V |
| load current | 0.1 | | 20 | mA |
| load capacitance on vout | 0 | | 100 | pF |
| temperature | -20 | 27 | 85 | C |
| reference vref | | 0.7 | | V |
| bias current into iref | 0.8 | 1 | 1.2 | uA |
| tester clock | | 10 | | MHz |

The loop is stable from no load to 20 mA, and the specification's load range starts at 0.1 mA. The figures below are simulated with iref at 1 uA. The phase margin at 0.1 mA and 100 pF, where the amplifier's tail is still mostly its bias units and iref sets its gm, is also held with iref at 0.8 and 1.2 uA at every corner, and the crossings add the 20 mA case (characterisation notes). The corners used throughout are typ (tt, 1.2 V, 27 C), slow (ss, 1.1 V, -20 C, passives wcs) and fast (ff, 1.32 V, 85 C, passives bcs).

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vin | supply | 1.1 to 1.32 V | input rail, also the supply of the window comparator and the sequencer |
| gnd | supply | 0 V | ground and substrate |
| vout | output | 0.9 V, 0.1 to 20 mA | regulated output |
| vref | input | 0.7 V | reference, specified through 10 kOhm; it draws 3.4 uA into the soft-start resistor while vin is absent |
| iref | input | 1 uA, plus or minus 20%, into the pin | bias reference; the pin sits at 0.44 V (fast) to 0.74 V (slow), so a source powered from vin keeps 0.36 V of compliance at 1.1 V |
| clk | input | vin levels | tester clock, 10 MHz |
| rst_n | input | vin levels | low holds the sequencer in reset and every sink off; an on-chip pull-down holds an open pin low and draws 1.9 to 2.6 uA while the pin is driven high |
| test_key | input | vin levels | serial key 8'hA5, most significant bit first |
| test_done | output | vin levels | high when the test has finished |
| test_pass | output | vin levels | high when every sample of every step was inside the window and both comparators asserted in the check phase |
| fail_step[2:0] | output | vin levels | first failing step (1 to 4), 5 or 6 for a comparator that stayed low in the check phase, 7 when vout never settled, 0 when none failed |

The iref pin's voltage is v(iref) from the psr bench at each corner (signoff, extracted, CI run of 91afff1), 0.60 V at typ. The vref current without vin and the rst_n pull-down's current come from schematic runs of earlier revisions that no make target repeats. Neither device has changed since.

The tester launches test_key and rst_n on the falling edge of clk. test_key is sampled on the rising edge, and rst_n resets the sequencer asynchronously. The digital outputs are driven from vin by the kit's standard cells.

## Performance

Each figure gives its source. "Extracted" means every block of the regulator (error amplifier, Miller network, limiter and bias, pass device, divider, window comparator and sinks) from its extracted layout, folded for simulation, with the wiring between the blocks given as the capacitance and strap resistance of the drawn assembly. "Extracted core" marks older runs in which only the core was drawn. "Schematic" means every block from its SPICE netlist. "Model" means the real-number model (model/regulator.sv) with parameters extracted from block runs at the same corner. Runs marked signoff are benches of `signoff run signoff/gaynor.toml` in the CI run of d7508d7 on a clean clone, whose rows hold each figure at typ, slow and fast, and the figure is the worst of the three unless a corner is named. Make targets are characterisation runs outside CI.

| Parameter | Condition | Limit | Result | Source | Run |
| --- | --- | --- | --- | --- | --- |
| output shift, 0.1 to 20 mA | vin 1.1 V | within 25 mV | -0.69 mV (slow) | extracted | signoff, dropout |
| phase margin | 0.1 to 20 mA, 0 and 100 pF | at least 45 deg | 74.9 deg (fast, 0.1 mA, 100 pF) | extracted | signoff, loopgain |
| phase margin at the ends of iref's range | 0.1 mA, 100 pF, iref 0.8 and 1.2 uA | at least 45 deg | 73.7 deg (fast, 1.2 uA) | extracted | signoff, loopgain |
| unity-gain frequency | 0.1 mA and 20 mA, 0 and 100 pF | | 1.16 to 1.30 MHz and 10.4 to 11.4 MHz | extracted | signoff, loopgain |
| load-step undershoot | 0.1 to 20 mA, 1 us edges, 0 and 100 pF | under 150 mV | 96.1 mV (fast, 100 pF) | extracted | signoff, loadstep |
| load-step overshoot | the same step back | under 150 mV | 70.4 mV (slow, 0 pF) | extracted | signoff, loadstep |
| load-step undershoot, 300 ns edges | 0.1 to 20 mA, 0 and 100 pF | under 150 mV (project row) | 148.7 mV (fast, 100 pF) | extracted | signoff, loadstep |
| load-step overshoot, 300 ns edges | the same step back | under 150 mV (project row) | 87.3 mV (slow, 0 pF) | extracted | signoff, loadstep |
| release to no load | 20 mA to the divider alone, 1 us and 300 ns edges, 0 and 100 pF | under 150 mV (project row) | 87.2 mV (slow, 300 ns, 0 pF) | extracted | signoff, loadstep |
| load regulation | vin 1.2 to 1.32 V | under 0.5 mV/mA | 0.030 mV/mA (fast, 1.2 V) | extracted | signoff, loadreg |
| output error before trim | 40 mismatch seeds, slow, 1.1 V, 0 C | within 3% | -0.38% | extracted | signoff, accuracy |
| start-up to within 1% | 1 us vin ramp, 0 and 100 pF | under 20 us | 9.4 us (slow) | extracted | signoff, startup |
| start-up peak | the same | under 1.0 V | 0.909 V (fast) | extracted | signoff, startup |
| start-up peak, slower ramps | vin ramps of 3, 7 and 30 us, 0 pF | under 1.0 V (project row) | 0.957 V (fast, 7 us) | extracted | signoff, startup |
| start-up peak, any ramp | vin ramps from 50 ns to 300 us, 0 pF | | 0.957 V (fast, 10 us) | extracted | `make startup-ramps` at 543cd61 |
| quiescent current | typ, 1.2 V, no load | under 60 uA | 28.7 uA | extracted | signoff, quiescent |
| quiescent current (stretch) | the same | under 30 uA | 28.7 uA | extracted | signoff, quiescent |
| supply rejection at 100 kHz (stretch) | 20 mA | at least 30 dB | 35.8 dB (slow), 40.0 dB (typ), 40.8 dB (fast) | extracted | signoff, psr |
| line step | 1.1 to 1.32 V, 1 us edges, 0.1 and 20 mA | within 72 mV | 30.0 mV (slow) | extracted | signoff, linestep |
| no-load step | 0 to 0.1 mA and back, 100 ns edges, 0 and 100 pF | under 150 mV (project row) | 81.6 mV (typ) | extracted | signoff, noload |
| no-load ringing | 2 to 5 us after each edge | under 2 mV (project row) | 1.29 mV (typ) | extracted | signoff, noload |
| phase margin with mismatch | 0.1 mA, 100 pF, 20 seeds, slow | at least 45 deg | 81.7 deg | extracted | signoff, loopgain |
| window trip points | 40 seeds, slow | -9 to -7% and 7 to 9% | -8.21 to -7.84% and 8.09 to 8.56% | extracted | signoff, window_trip |
| pass device drive | VSG 0.65 V, VSD 0.2 V, ss, -20 C | at least 25 mA (plan) | 27.8 mA | schematic | `make pass-corners` |
| pass device leakage | VSG 30 mV, VSD 0.42 V, ff, 85 C | under 50 uA (plan) | 9.0 uA | schematic | `make pass-corners` |
| test sink currents | vout 0.8 to 1.0 V | within 10% | within 3.5% at every corner and crossing | schematic | `make sink-currents` |
| test abort | every sink enable, the bleed and test fall within 1 ns from 20 mA of sinks, no load left, 0 and 100 pF | under 150 mV (project row) | 30.2 mV (slow, 100 pF) | extracted | signoff, abort |
| sink fall in the abort | the same, 90 to 10% of the sink current | at least 2 us (project row) | 2.69 us (fast) | extracted | signoff, abort |
| self-test of the whole circuit | no external load | passes | passes, every step within 6.6% of its sinks (fast) | extracted | signoff, system |
| Rz at 0.1 mA over Rz at 20 mA | core alone | at least 3 | 42.3 (fast) | extracted | `signoff run signoff/core.toml` |
| phase margin of the whole regulator | 0.1 to 20 mA, 0 and 100 pF, Tian probe at the amplifier input | at least 45 deg | 74.7 deg (fast) | extracted assembly | `signoff run signoff/regulator.toml` |
| model against transistors, undershoot | 0.1 to 20 mA, 1 us edges, 100 pF | within 20% | 2.5% (typ), 1.9% (slow), 13.3% (fast) | model and extracted | signoff, model |
| sequencer's bench around the model | 18 cases | no failure | 0 failures, 0 unknown outputs after reset | model and RTL | signoff, seq_bench |
| sequencer timing | slow and fast Liberty corners, 5% derate | no negative slack | setup 9.70 ns, hold 0.122 ns | routed layout | signoff, seq_flow |
| sequencer routing | | no violation | 0 | routed layout | signoff, seq_flow |

The 300 ns, release, slower-ramp and abort rows are the project's own. Every row of the specification and every row of the project's own is met. The undershoot with 300 ns edges is met by 1.3 mV (known limits).

## Curves

![Phase margin against load](phase_margin.png)

Worst phase margin over typ, slow and fast and over 0 and 100 pF at each load, with Mz on the extracted core and with three of the fixed resistors of `make fixed-rz` on the schematic (Tian probe, loop-gain bench). The 1.72 kOhm resistor has the best worst-case margin of the sweep but leaves 14.8 mV of ringing at no load, and the 20.4 kOhm resistor meets the no-load rows but loses the margin at 1 and 20 mA. The real-number model is not used here. Its margins (model records) run 10 to 15 deg above the transistors' at 20 mA and do not show the pole of a large Rz with the pass gate.

![Load step](load_step.png)

The 0.1 to 20 mA step and back with 1 us edges into 100 pF at typ, from the model bench (`signoff sim signoff/gaynor.toml model --corner typ`): the transistors with the extracted core, and the model. Undershoot is 84.3 mV on the transistors and 87.9 mV on the model.

![Start-up](start_up.png)

Start-up from a 1 us vin ramp into 100 pF, with the extracted core, from the start-up bench at each corner (`make start-up`). The output first follows vin while the gate is held low, drops back by 0.1 to 0.2 V once the amplifier takes over, and then rises with the soft-start reference without overshoot.

![Supply rejection](supply_rejection.png)

Supply rejection at 20 mA and 100 pF from the model (`make model-records`). The model gives 41.0 to 41.9 dB at 100 kHz.

![Drawn core](core_layout.png)

The drawn core from build/gds/core.gds (`make layout-png`): the amplifier, bias and replica rows on the left under the 5 pF soft-start capacitor, and the Miller network on the right, with the two plates of Cc above Mz, MD and rz1, and the limiter with its two capacitors and its resistor under Cc at the right.

![Drawn regulator](regulator_layout.png)

The whole regulator from build/gds/regulator.gds (`make layout-png`), described under Area. The curves above come from runs made before the other blocks were drawn, as their captions say, and were not run again.

## Normal operation

vout is 0.9 V set by the 0.7 V reference and a divider of rppd units (fb at 0.7778 of vout), which draws 11 uA. The amplifier drives the pass gate between about 0.24 V and vin. The Miller capacitor Cc (10 pF) from the pass gate to vout places the dominant pole at the gate. In series with Cc the nulling resistance is a PMOS Mz (30 fingers) in parallel with a 53 kOhm rhigh resistor rz1, the split R_C = R_VAR in parallel with R_C1 of the book on internally compensated LDO regulators (Sect. 3.4). Mz's gate is held at vout minus the pass device's gate-source voltage by a tracking diode MD, which carries the replica current of the pass device and nothing else: 0.6 uA at 0.1 mA and 54 uA at 20 mA, about 1/185 and 1/370 of the pass current (operating point of the loop-gain bench at typ, extracted core, CI run of 91afff1).

What sets Rz depends on the load. The loaded rows are the rz_ohm figure of signoff's loopgain bench with every block extracted (CI run of d7508d7); the no-load row comes from `make loop-margins`, also with every block extracted, on the same sources (characterisation notes):

| Load | Rz, typ | Rz, slow | Rz, fast | Set by |
| --- | --- | --- | --- | --- |
| none | 20.1 kOhm | 27.0 kOhm | 7.8 kOhm | rz1, with Mz in weak inversion beside it |
| 0.1 mA | 3.92 kOhm | 4.30 kOhm | 3.13 kOhm | Mz, rz1 carries under 8% |
| 1 mA | 755 Ohm | 792 Ohm | 721 Ohm | Mz |
| 20 mA | 118 Ohm | 123 Ohm | 113 Ohm | Mz, clear of the pole that Rz forms with the pass gate |

The zero therefore sits near the output pole at no load and light load, and at 20 mA it stays far from the pole of Rz with the gate capacitance. No fixed resistor does both: a sweep of nine values from 0.5 to 70 kOhm (`make fixed-rz` on the sources of d7508d7, schematic) finds every value from 0.5 to 5.92 kOhm ringing 8.5 to 16.6 mV at no load and every value from 11 kOhm up losing the margin to 40.6 deg or less at 0.1 to 20 mA. The unity-gain frequency rises with the load, from 0.6 to 3.4 MHz at no load (extracted, `make loop-margins`) and 1.2 to 1.3 MHz at 0.1 mA to 10.4 to 11.4 MHz at 20 mA (signoff, loopgain), because the amplifier's tail follows the replica current. The 2 pF MIM capacitor from vout to fb (Cff) is part of the compensation. It cancels the pole of the divider's source impedance at fb against the amplifier's input, and without it the margin at 20 mA falls from 79 to 51 deg (schematic, `make no-feedforward` on the sources of 543cd61).

## Overshoot limiter

When the load falls to nothing, the last milliamperes leave the pass device in weak inversion, where the amplifier cannot lift the gate as fast as the load falls, and at 0 pF only a few pF hold vout. The limiter in the core (circuits/limiter.spice) sinks that excess from vout for about a microsecond while the loop catches up. A 0.6 pF capacitor couples vout to the gate of a gain device, biased through 1 MOhm at a copy of its own diode's voltage, so the stage answers only to a change of vout. A rise of 12 mV at the gain device's gate (DC, armed, at every corner, with a sigma of 2.1 mV over mismatch) pulls its output low, and a fast PMOS then charges a 0.25 pF hold, which turns on a 3 um discharge NMOS on vout (2 to 4 mA) and decays in about 1.5 us. The gain stage is armed through a device that mirrors the replica current, so a 0.1 mA step at no load leaves it idle. The fall of test at the end of the test mode fires it (Production test procedure). The gain device is cascoded from a diode stacked on its own bias diode, so that both sit at the same drain voltage and the trip does not move with DIBL. The limiter rests at 0.22 uA at typ and 0.30 uA at fast (0.15 uA in its bias diodes and 0.07 and 0.15 uA in the gain stage, operating point of the limiter alone on the schematic with its mirror node at the no-load 0.15 V), and its bias copies the amplifier's cascode bias. The trip is low so that the limiter fires on the slow rise before the spike. Over 40 mismatch seeds at each of the typ and fast processes (85 C, 1.32 V, every block extracted) the output of the gain stage stayed within 0.18 V of vin at 20 mA and the dump stayed off, in a run of the dropout bench patched to save those nodes, outside CI.

With the limiter a release from 20 mA to no load overshoots 70.7 mV at worst with 1 us edges and 87.2 mV with 300 ns edges (slow, 0 pF), and 0.1 to 20 mA and back with 1 us edges overshoots 70.4 mV, against 172.8 mV, 205.0 mV and 111.3 mV before it (signoff, loadstep). Over mismatch the release with 300 ns edges spreads from 43 to 138 mV (characterisation notes). Sinks that dropped 20 mA at once in a test abort, as the planted fault makes them, would still be held to 68 to 72 mV (extracted, faults check of the same CI run). The limiter also fires while vout rises at power-up, where the pass device is fully on, and draws its milliamperes from vin there.

## Error amplifier

The amplifier is a cascoded five-transistor stage: an NMOS input pair with a PMOS mirror load to vin and an NMOS tail, and a cascode on each input transistor. The cascodes were added because the kit's lv NMOS has an Early voltage of 4 to 7 V at the lengths that fit. A plain five-transistor stage gave a gain of about 30 and a load regulation of 1.2 mV/mA at ff, above the specification's 0.5 mV/mA. The cascoded stage gives 0.018 mV/mA at worst. The tail has two parts: eight bias units, about 7 uA, and a copy of four times the replica current, so it rises to about 220 uA at 20 mA (operating point of the loop-gain bench at typ and slow, extracted core, in the run folders of the CI run of 91afff1). The amplifier's gm and the loop's unity-gain frequency rise with the load, which the load step and supply rejection at 20 mA need, while the quiescent current at no load stays low. The stage's output floor of about 0.24 V is the pass device's largest gate drive and sets its dropout. A 3.9 kOhm rppd between the replica's drain and its mirror diode drops 0.2 V at 20 mA and bounds the replica near 90 uA in dropout, where it would otherwise carry about 1 mA and take the input pair out of saturation while vin is still low.

## Power-up

The specification's vin ramp takes 1 us. The amplifier's reference rises through a soft-start RC (5 pF on the core), held at gnd by a reset powered from vref while vin is low, so the gate follows vin and the output rises without passing 1.0 V. Start-up reaches 1% in 5.4 to 9.4 us, the longest at slow, and peaks at 0.909 V (signoff, startup).

With a slower ramp the soft-start has finished before vin can carry the output, so vout follows vin until the amplifier has the headroom to lift the gate, near vin = 1.0 V at fast. The replica bound keeps the adaptive tail from starving the input pair there. The peak for ramps from 50 ns to 300 us is 0.957 V at worst (fast, 10 us ramp), 0.927 V at typ and 0.917 V at slow (extracted, `make startup-ramps` on the sources of 543cd61, characterisation notes), and the project's row holds ramps of 3, 7 and 30 us under 1.0 V at every corner. These peaks are for ramps from 0 V. After a dip of vin that does not reach 0 V the soft-start is not reset, and a return from a dip to 0.5 or 0.7 V peaks above 1.0 V at fast (extracted, 0.1 mA, 0 pF, in a run outside CI).

At power-up the sequencer's flip-flops are held by rst_n. The on-chip pull-down holds an open rst_n pin at 5.1 mV or less, and every sink enable stays below 0.003% of vin at the three corners on transistors (signoff, reset_open). The Icarus reset test starts with the flip-flops unknown and finds no unknown output with rst_n held low or left open (signoff, seq_bench).

## No load

With only the divider on vout the pass device carries the divider's 11 uA, Rz is held by rz1 (above), and the loop keeps 70 deg or more at 0 pF and 50 deg or more at 100 pF (extracted, `make loop-margins` on the sources of d7508d7). A load of 0.1 mA switched on and off with 100 ns edges moves vout by 83 mV at most, and 2 to 5 us after each edge the output rings by 1.0 mV peak to peak at most (extracted, `make fixed-rz`, and the project's rows no_load_step and no_load_ringing). The settled output sits within 1 mV of 0.9 V. The test mode keeps its 0.1 mA bleed sink, which holds the output inside the window while the test settles at the hot corner.

## Without iref

Without iref every bias current is a leakage, and vout is undefined (extracted, `make no-iref`, 4 ms with 0.1 mA and 100 pF). It ends near 0.90 V at fast and 0.48 V at typ, and at slow it falls to 0 V with the pass gate at vin. The long PMOS pull-up holds the gate at vin, so vout never rises towards vin. The system must supply iref before it relies on vout.

## Test mode

The test runs from the tester's clock. Apart from the digital pins, the tester needs only a supply ammeter. Nothing is forced on vout.

| Phase | Clocks at 10 MHz | Outputs |
| --- | --- | --- |
| idle | any | every sink off; the last eight bits of test_key are compared with 8'hA5 on every clock |
| key | 8 | every sink off; on the match the test references and the 0.1 mA bleed sink turn on |
| settle | 32 to 512 | waits for uv and ov to read low for 32 clocks in a row; after 512 clocks the result is fail_step = 7 |
| step 1 | 96 | 1 mA sink on |
| step 2 | 96 | 1 and 4 mA sinks on |
| step 3 | 96 | 1, 4 and 15 mA sinks on |
| step 4 | 96 | 1 mA sink on |
| check | 32 | 1 mA sink ramping off, check high: the divider taps are swapped at the comparators, and uv and ov must both assert |
| result | until rst_n falls | sinks and bleed off, test_done high, test_pass and fail_step valid |

A good part whose output is already settled finishes 456 clocks (45.6 us) after the first bit of the key, and the settle phase can add up to 480 more. Each sink ramps on and off in 2.1 to 2.8 us at the sign-off corners and the four crossings (schematic, `make sink-currents`). A sink ramps off whether its enable or test falls first, so a reset in any step, a tester abort or a glitch on rst_n ramps the sinks off like a normal step (2.0 to 2.5 us schematic, 2.3 to 2.9 us extracted, characterisation notes). uv and ov pass through two synchronising flip-flops and are sampled on counts 4 to 95 of every step, so an excursion from the start of a sink ramp to the step's last clock is seen. The window comparator answers in 103 to 156 ns at 20 mV overdrive (schematic, `make window-response`). A key resent after a corrupted one is accepted without a reset, a wrong key leaves the part idle, and an output that leaves the window early in settle is waited for (signoff, seq_bench).

## Production test procedure

The pass bit alone cannot see a dead sink, because a part whose sinks draw nothing still gives test_pass = 1. The tester therefore reads the supply current in every step. A comparator stuck low is found inside the part by the check phase, which follows step 4 and needs nothing from the tester but the clock.

1. Hold rst_n low, then high, and send 8'hA5 after any number of idle clocks.
2. Read the supply current between clocks 16 and 31 after the key, in the settle phase with the bleed on, as the baseline.
3. Step 1 starts where the supply current rises by 1 mA, and each step lasts 96 clocks. Read the supply current in the last 1.5 us of each step. Less the baseline, it must be 1, 5, 20 and 1 mA within 10%.
4. Keep clocking through the check phase, which lasts 32 clocks after step 4. Nothing is forced on vout.
5. At test_done, require test_pass = 1 and fail_step = 0. Codes 5 and 6 come from the check phase.

| fail_step | Cause |
| --- | --- |
| 0 | none, test_pass = 1 |
| 1 to 4 | uv or ov high in a sample of step 1 to 4 |
| 5 | uv low in a sample of the check phase |
| 6 | ov low in a sample of the check phase while uv is high |
| 7 | no 32 clocks in a row inside the window within 512 clocks of settle |

The first failure sets the code, so a part that fails a step and the check phase reports the step, and a part with both comparators stuck low reports 5. With the check phase, a good part whose output is already settled finishes 456 clocks (45.6 us) after the first bit of the key.

In the check phase the sequencer raises its check output, and transmission gates in the window comparator swap the divider taps at the comparators' inputs. At 0.9 V the uv comparator then sees the lower tap, 53 mV below vref, and the ov comparator the upper tap, 60 mV above it, so both must assert. The 1 mA sink turns off as the phase starts and ramps off while test and the bleed stay on, so its ramp is over before the result. uv and ov are sampled on counts 8 to 31 of the phase behind the two synchronising flip-flops, so the samples cover the comparators' outputs from 0.7 us after check rises until 0.2 us before it falls.

The figures below come from the system bench of `signoff run signoff/gaynor.toml` in the CI run of d7508d7 at typ, slow and fast, with every block extracted and the sequencer in co-simulation. The supply current is all of vin's current, averaged from 0.1 us after check rises to 0.1 us before it falls, and it includes the 1 mA sink's ramp, the bleed and the regulator's own current. Its peak is taken over the whole phase. It is a spike of a few nanoseconds where the sequencer's outputs switch at an edge of check. Away from the edges the current starts at its step 4 level and falls as the sink ramps off. The peak after the phase is taken from the fall of check to the end of the record 8 us later. It follows the fall of test, when the bleed and the test references turn off. The fall of test steps the bias and fires the limiter, so vout first dips below the window's lower edge and then settles (extracted, in runs outside CI; the system bench records only the peak). The peak stays below the window's upper edge, and ov stays low.

| Corner | Supply current, mean (mA) | Supply current, peak (mA) | vout peak in the phase (V) | vout peak after it (V) | uv and ov high after check rises (ns) |
| --- | --- | --- | --- | --- | --- |
| typ | 0.515 | 1.54 | 0.905 | 0.938 | 66.6 and 61.5 |
| slow | 0.530 | 1.35 | 0.905 | 0.927 | 71.1 and 71.2 |
| fast | 0.529 | 2.24 | 0.902 | 0.931 | 64.2 and 61.9 |

The system bench (benches/system.sp) runs the whole test on transistors at every corner with nothing forced on vout, from power-up through the key, settle, the four steps and the check phase to the result. It reads the supply current as in step 3, with its baseline in the last 1.5 us of the settle phase (every step within 6.6% of its sinks, the most at fast). It requires uv and ov to read high inside the part from 0.7 us after check rises until check falls, and test_pass = 1 and fail_step = 0 at the result. A comparator stuck low has not been simulated on transistors, nor has the check phase with mismatch in the comparators or at the four crossings. The sequencer's bench around the model holds uv or ov low between the model and the sequencer and gets fail_step 5 and 6. It also gives 5 for a uv flag that reaches the sequencer one clock too late for the first sample of the phase and a pass for one a clock earlier, 6 for an ov flag that drops for the last sample alone, and 3 for a part that fails step 3 with uv stuck low. The same bench checks that vout pushed above the window gives fail_step 7 in settle and 1 to 4 in the steps, and that a supply droop gives fail_step 2. Neither bench forces vout below the window in settle, which reaches fail_step 7 through the same gate. With Mz stuck off, the system bench passed with every step within 2% of its sinks in a run made before the check phase was added. The check phase does not depend on Mz, so the test cannot see the loss of the adaptive zero. The phase-margin row holds it.

## Area

Every block of the regulator is drawn, and layout/regulator.py places them around one channel of signal tracks (`signoff run signoff/regulator.toml`, DRC, LVS and the abstract). The core and the sinks sit above the channel with their pins facing down. The pass device sits below it under the Miller network, so that the replica inside the pass array is 70.5 um from MD (39.4 um across, 58.4 um down). The divider, turned so that the plate of its feed-forward capacitor meets the output bus beside the pass array, and the mirrored window comparator follow it. The areas are the bounding boxes that signoff's LVS reports for each configuration in the CI run of 6fc9eef, the distance is printed by layout/regulator.py (`make layout`), and the sequencer's figure is the die of the OpenROAD flow.

| Block | Size (um) | Area (um2) |
| --- | --- | --- |
| core: amplifier, Miller network, limiter, bias | 199.9 by 91.4 | 18,256 |
| pass device, replica and gate pull-up | 63.1 by 71.2 | 4,491 |
| divider with the 2 pF feed-forward capacitor | 81.9 by 38.3 | 3,133 |
| window comparator with its check switches | 91.3 by 56.9 | 5,198 |
| sinks with their references and ramps | 183.1 by 144.4 | 26,445 |
| regulator assembly (the blocks above, the channel and the output straps) | 388.8 by 239.8 | 93,226 |
| sequencer | 124.8 by 124.7 | 15,568 (7,762 core) |
| whole IP, assembly and sequencer side by side | | 108,794 |

The whole IP takes about 0.109 mm2, against the plan's 0.06 mm2. The blocks themselves take 57,523 um2. The rest is the channel, the output buses below the row of small blocks and a strip of 200 um by 53 um above the core, where the sinks are taller than the core. The sinks alone are 1.8 times their earlier estimate of 14,300 um2, because their ramp resistors, gate capacitors and source resistor rows take as much room as the 2,010 sink fingers.

## Abstract

build/lef/ldo.lef is written from the drawn assembly by extract/lef.py (`make layout`) and judged by signoff's lef check. The macro ldo is a block with its lower left corner at the origin. Each port's pin is the rectangle of metal under its label, and every other piece of metal on a pin's layer is listed under OBS. Layers without a pin are blocked whole.

| Pin | Layer | Place |
| --- | --- | --- |
| vin | TopMetal1 | the 5 um bus over the top of the pass array |
| vout | TopMetal1 | the 10 um bus along the bottom edge, from the pass array to the right edge |
| gnd | TopMetal2 | the 10 um bus at the lower right |
| vref, iref, test, check, uv, ov, bleed, en1, en4, en15 | Metal2 | channel tracks ending at the left edge |

The load is meant to connect to vout beside the pass array, where the divider taps the bus. The sinks reach the same bus from the right over about 1 Ohm of strap and bus, which only their own test current crosses.

## Known limits

- A 0.1 to 20 mA load step with 300 ns edges undershoots by 148.7 mV at fast and 100 pF, 1.3 mV inside its row (signoff, loadstep). The limiter's arm on the replica mirror adds about 2 mV there, and the extracted core 4.6 mV more than its schematic.
- A step from no load to 20 mA, a wake from sleep, undershoots by 187.6 to 250.3 mV with 1 us edges and by 272.6 to 347.7 mV with 300 ns edges (extracted, the loadstep runs of the release row in the CI run of d7508d7, which print the undershoot of the step that precedes the release). No row holds it. At no load the tail is its eight bias units, and the gate must slew 0.3 to 0.4 V before the pass device takes the load. A boost of the tail fired by a falling vout (schematic) moved the 0 pF case by under 1 mV and raised the no-load step to 147 mV, and was not kept. The specification's load range starts at 0.1 mA, where the same step undershoots by 96.1 mV.
- The limiter's gain stage drives a node of about 1 fF. With 14 fF of wiring on it, in a first drawing, the limiter fired after the release's spike instead of before it, and the release overshot 178 mV (typ, 300 ns, 0 pF). Its drawing keeps that node as one short Metal1 strap.
- At the end of the test mode the fall of test fires the limiter, and vout dips below the window's lower edge before it settles. Entering the test at no load also takes vout below that edge for some tens of nanoseconds, which the settle phase waits out. The always-on domain on vout sees both.
- The limiter fires during power-up while vout rises, and dumps 2 to 4 mA for about a microsecond, which vin supplies.
- The line step with 100 ns edges comes from a run with the core alone drawn (sources of 91afff1), and was not run again with every block drawn.
- The regulator's rows take the divider's wiring as capacitance only. Its wire resistance moves the taps by up to 0.104% (divider row), and the 0.36 to 1.02 Ohm of the output straps is given in the top-level deck from the drawn widths, since extraction gives capacitance only.
- The sinks' row feeds ideal 10 uA references and leaves out the sinks' wire resistance. A run of the sinks' configuration with wire resistance at 54123ff, at typ only and outside CI, lowered each leg by about 2% (0.73% worst error against 1.63%). The slow corner with wire resistance did not finish in 30 minutes and was not run again.
- The window's row holds the comparators' offset without mismatch. Twenty mismatch seeds of the extracted window at typ, in a run outside CI, gave a sigma of 0.74 mV (uv) and 0.40 mV (ov) and one seed at 2.09 mV, beyond the row's 2 mV; the window trip rows with 40 seeds hold the thresholds (-8.21 to -7.84% and 8.09 to 8.56%).
- The pass cell's row compares the pass and replica currents with both drains at 0.9 V, where identical fingers give 440 exactly; it checks the drawn finger count and sizes, not a gradient, which extraction does not model.
- Not drawn: a shield line beside fb in the divider, end dummies on the window's bias-unit row and on the sinks' resistor rows. The window's thin PMOS sit in a second well of their own, tied to vin.
- A line step with 100 ns edges moves vout by up to 151 mV at 0.1 mA, where the unity-gain frequency is 1.2 MHz, and by up to 30 mV at 20 mA (extracted core, `make line-fast-edges` on the sources of 91afff1). The line-step row holds 1 us edges.
- The real-number model's phase margins run 10 to 15 deg above the transistors' at 20 mA, and it does not show the pole that a large fixed Rz forms with the pass gate. It stands in for the load step (model row) but not for the loop gain.
- The model leaves out the disabled sinks' leakage, about 22 uA at fast and 85 C, and the limiter, which acts on overshoots only.
- Inside the sinks' subcircuit the port gnd is ngspice's global ground, so the 0.36 Ohm of the sinks' gnd strap in the top-level deck carries no current, and its drop is not simulated.
- Noise is not characterised.

Design review
=============

The plan was reviewed against the specification before the circuits were built, and again by a second reading of the plan and the specification. The first landing on transistors was then reviewed from its netlists, benches and sign-off run, with short benches on copies of the circuit (findings F1 to F9), and the signed-off landing likewise (findings G1 to G6). The drawn regulator was reviewed in the same way (findings H1 to H6), and so was the plan for the transitions and the test screen that follow it (findings J1 to J5). Rows marked open are left for the work that follows. Where a later finding replaced a fix, the earlier row says so. Each finding is listed with the case that fails, its severity, the fix that the design carries and the run that covers it. Runs named as rows are part of ``signoff run signoff/gaynor.toml``; make targets are characterisation runs outside CI, and their results are recorded in the characterisation notes.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.1 to 20 mA load step with 1 us edges exceeds 150 mV with an 8 uA amplifier, worst at the fast corner
     - serious
     - 32 uA tail, later an adaptive tail and Cc of 10 pF (G1)
     - rows load_step_undershoot and load_step_overshoot at every corner, 0 and 100 pF (loadstep bench, extracted core)
   * - R2
     - the pass device leaks as much as the minimum load at ff, 85 C, 1.32 V
     - serious
     - 4.4 mm / 0.15 um pass device, 9 uA at VSG 30 mV and VSD 0.42 V; the amplifier output reaches vin minus 0.12 V
     - ``make pass-corners`` (27.8 mA at the slow end, 9.0 uA at the fast end, schematic), recorded in the datasheet; the 0.1 mA cases of loopgain and dropout at the fast corner
   * - R3
     - the amplifier output floor of 0.45 V leaves the pass device short of 20 mA at ss, -20 C, 1.1 V
     - serious
     - pass device sized for 27.8 mA at VSG 0.65 V and VSD 0.2 V (ss, -20 C); sinks within 3.5%
     - row dropout at the slow corner; ``make pass-corners``; ``make sink-currents``
   * - R4
     - four late samples cannot tell a well damped part from one whose nulling PMOS is open
     - serious
     - sink edges of 2.1 to 2.9 us, the fall set by a current from each sink's reference, samples from count 4 to 95 of every step, comparator response under 153 ns
     - row selftest at every corner; the planted fault with the nulling PMOS stuck off (F4)
   * - R5
     - the self-test starts and ends at no load, where the margin is 11 to 14 degrees
     - serious
     - benches keep the 0.1 mA load, the last step ends at 1 mA, a 0.1 mA bleed runs from the key match to the result, quiescent current is read only once vout is steady
     - rows selftest and quiescent; loop gain at no load in ``make loop-margins`` (F1)
   * - R6
     - start-up passes 1.0 V at the fast corner because the gate cannot follow the vin ramp
     - serious
     - soft-start of the amplifier's reference, held at gnd by a reset powered from vref while vin is low
     - rows startup_time and startup_peak at every corner, 0 and 100 pF; on the extracted core the peak equals the settled output (0.900 V at most) and settling takes 3.9 to 9.4 us (``make start-up``)
   * - R7
     - the nulling ratio contradicts the zero placement
     - minor
     - superseded by G1: Mz of 30 fingers beside MD's two, in parallel with the 53 kOhm rz1, and no floor current; Rz is measured in every loop-gain run
     - row phase_margin; the loopgain bench prints rz_ohm beside pm_deg; Rz is 3.1 to 4.3 kOhm at 0.1 mA and 108 to 112 Ohm at 20 mA on the extracted core (``make loop-margins``, sources of f1b3646) and with every block extracted (CI run of 6fc9eef)
   * - R8
     - the 15 mA sink starves a shared mirror node at turn-on
     - minor
     - each sink has its own 10 uA reference and degenerated mirror
     - ``make sink-currents`` (each sink's current against time for each enable)
   * - R9
     - the test can start before vout settles, and a key bit can race the clock
     - minor
     - settle wait with its timeout code 7; test_key and rst_n launched on the falling edge
     - row selftest; rows sequencer_bench (cases late_settle, where vout leaves the window for the first 100 clocks of settle and the test then passes, no_settle, giving fail_step 7, and late_excursion) and sequencer_reset
   * - R10
     - an rppd pull-up takes a quarter of the area
     - minor
     - long PMOS pull-up with its gate on vout
     - ``make no-iref``: without iref the output ends near 0.48 V at typ and 0.90 V at fast on leakage, and falls to 0 V at slow (extracted core, sources of 91afff1); recorded in the characterisation notes
   * - R11
     - budget arithmetic
     - minor
     - corrected quiescent table and accuracy target
     - rows quiescent and output_accuracy
   * - S1
     - dead sinks or comparators stuck low still give test_pass = 1 and selftest_pass = 1
     - serious
     - the system bench passes only if each step's supply current is within 10% of its sinks and, since G4, uv and ov both assert in the sequencer's check phase
     - rows selftest_typical and selftest
   * - S2
     - a good hot part with no external load drifts above the window in settle and reports code 7
     - serious
     - 0.1 mA bleed sink from the key match until the result; the system bench has no external load
     - row selftest at every corner
   * - S3
     - no bench steps vin while the output regulates
     - minor
     - linestep bench, 1.1 to 1.32 V and back with 1 us edges, at 0.1 and 20 mA; held to 72 mV, the window's 8%
     - the project's rows line_step_overshoot and line_step_undershoot at every corner; 100 ns edges in ``make line-fast-edges``
   * - S4
     - the start of the key is undefined, so a key sent after idle clocks may be refused
     - minor
     - while idle the sequencer compares the last eight bits on every clock
     - row selftest (key sent after three idle clocks); row sequencer_bench (key after 16 idle clocks, a corrupted key followed by the key, a wrong key)
   * - F1
     - with only the divider as load and 0 pF the loop oscillates, 111 mV peak to peak at typ and 272 mV at slow, because the replica current vanishes and Rz rises to megohms
     - serious
     - a floor current of four bias units (4.5 uA) into MD, which bounded Rz at 6.6 to 7.7 kOhm; superseded by G1 and G3, where rz1 beside Mz bounds Rz and the divider's 11 uA loads the pass device at no load
     - the project's row no_load_ripple at every corner, 0 and 100 pF (noload bench, extracted core); no-load margins in ``make loop-margins``
   * - F2
     - Cc of 16 pF is about three times the need, so a fixed 67 Ohm in place of Mz still holds 62 degrees and supply rejection at 100 kHz is 23 dB
     - serious
     - Cc of 5.5 pF, then 10 pF with the adaptive tail (G1)
     - row phase_margin and the stretch row psr_stretch at every corner; ``make fixed-rz`` and ``make no-feedforward``
   * - F3
     - the load step was judged at 100 pF only; at fast the 0 pF overshoot was 126.5 mV
     - moderate
     - the loadstep bench takes cload
     - rows load_step_undershoot and load_step_overshoot at 0 and 100 pF, every corner
   * - F4
     - the self-test passes a part whose nulling PMOS is stuck off
     - moderate
     - none in the self-test, which cannot see it; the phase-margin row does. With Mz's gate tied to its source in the netlist and the layout, the system bench at typ still gives selftest_pass = 1 with every step's supply current within 2% of its sinks
     - planted fault tests/faults/mz_stuck_off.patch, which fails spec:phase_margin (9.8 degrees at typ, 0.1 mA, 100 pF)
   * - F5
     - with rst_n high or open at power-up the sequencer starts in a random state and can leave sinks on
     - serious
     - an on-chip pull-down on rst_n (sg13_lv_nmos, 0.15 by 10 um, gate on vin), which draws 1.9 to 2.6 uA only while the tester drives the pin high
     - the project's rows open_reset_enables and open_reset_done at every corner (reset_open bench); row sequencer_reset (Icarus, flip-flops unknown at power-up, rst_n held low and left open)
   * - F6
     - the 20 mA path has no resistance and the divider senses at the pass drain
     - moderate
     - 0.27 Ohm estimates (15 squares of TopMetal1) from the pass drain and from the sinks to the vout pin, and from the sinks to gnd; the divider's ends sit at the pins
     - rows dropout, load_regulation and output_accuracy, read at the vout pin
   * - F7
     - the on-chip pass bit cannot fail a dead window comparator
     - moderate
     - the tester reads each step's supply current; the forcing of vout was replaced by the check phase of G4
     - row selftest (system bench); the production test procedure in the datasheet
   * - F8
     - no run checks the window's trip points, so a moved tap passes every row
     - minor
     - a bench of the window with the divider over 40 mismatch seeds at the slow corner
     - the project's rows window_uv_trip and window_ov_trip (7 to 9% below and above 0.9 V); a tap moved to unit 120 reads -12.6%
   * - F9
     - the compliance of the iref pin is not stated
     - minor
     - v(iref) is printed by the psr bench at every corner, and the README's port table gives the compliance
     - psr bench; 0.74 V at slow, 0.60 V at typ, 0.44 V at fast, so a source powered from vin keeps 0.36 V at 1.1 V
   * - G1
     - a fixed 6.5 kOhm resistor in place of Mz held every case as well as the adaptive network (56.9 degrees worst against 56.4), because the floor current set Rz below 2 mA and the loop (Cc 5.5 pF, 3 to 6 MHz) was slow enough that a large Rz cost nothing at 20 mA
     - serious
     - an amplifier tail that copies four times the replica current on eight bias units, Cc of 10 pF, Mz of 30 fingers in parallel with the 53 kOhm rz1 (R_C = R_VAR in parallel with R_C1), no floor current; the unity-gain frequency rises to 11 to 12 MHz at 20 mA
     - row phase_margin at every corner (74.6 degrees at worst with the core alone drawn, CI run of 91afff1; 74.0 degrees with every block drawn and extracted, CI run of 6fc9eef; 73.8 degrees on the whole extracted regulator, row regulator_phase_margin of ``signoff run signoff/regulator.toml``, same run); ``make fixed-rz`` (schematic, sources of f1b3646): nine fixed values from 0.5 to 70 kOhm each miss the margin (44.5 degrees or less from 5.92 kOhm up) or the no-load ringing row (8.9 to 17.2 mV up to 5.92 kOhm), while Mz meets both
   * - G2
     - a 0.1 to 20 mA step with 300 ns edges overshot by 197 mV
     - moderate
     - the faster loop of G1
     - the project's rows load_step_fast_undershoot and load_step_fast_overshoot at every corner, 0 and 100 pF; missed after three recorded attempts with the core alone drawn (151.1 mV under at fast and 100 pF, 159.7 mV over at fast and 0 pF, CI run of 91afff1); with every block drawn and extracted the undershoot met its row (145.2 mV) and the overshoot missed it (151.8 mV at fast and 0 pF, CI run of 6fc9eef); with the limiter of H1 both are met, 148.7 mV under and 87.3 mV over (CI run of 543cd61)
   * - G3
     - at no load the loop was stable but rang (9 degrees at 100 pF), and the noload bench applied no stimulus, so its row could not fail
     - serious
     - rz1 places the zero near the output pole at no load; the divider draws 11 uA; the noload bench steps 0.1 mA on and off with 100 ns edges
     - the project's rows no_load_step (under 150 mV), no_load_ringing (2 to 5 us after each edge, under 2 mV) and no_load_ripple at every corner, 0 and 100 pF: 83.1 mV and 1.01 mV at worst with the core alone drawn (CI run of 91afff1), 81.5 mV and 1.06 mV with every block drawn and extracted (CI run of 6fc9eef)
   * - G4
     - step 5 of the production test forced vout low through 2 Ohm, a short of 0.3 to 0.4 A, and its release lifted vout to vin
     - serious
     - a check phase of 32 clocks at the end of the test: a test bit swaps the divider taps at the comparators' inputs, both must assert, and a comparator stuck low gives fail_step 5 (uv) or 6 (ov); nothing forces vout
     - row selftest at every corner (system bench, extracted core, CI run of 91afff1: 0.61 to 0.68 mA drawn on average during the check, vout at most 0.962 V after it; every block extracted, CI run of 6fc9eef: 0.62 to 0.69 mA, vout at most 0.960 V); row sequencer_bench (cases with uv and ov dead)
   * - G5
     - at light load Rz and the amplifier's gm both follow iref, and no run varied iref
     - moderate
     - iref's tolerance of plus and minus 20% in the datasheet; the bias reference takes a scale factor in the benches; with the floor current gone (G1) MD carries the replica current alone, so Rz no longer follows iref
     - the project's rows phase_margin_iref_low and phase_margin_iref_high (0.1 mA, 100 pF, iref at 0.8 and 1.2 uA) at every corner: 76.0 and 73.3 degrees at worst (fast, core alone drawn, CI run of 91afff1), 75.4 and 72.7 degrees with every block drawn and extracted (CI run of 6fc9eef)
   * - G6
     - ``make typical`` failed on a fresh clone because it did not build the layout it simulates
     - minor
     - the target depends on the layout and the sequencer library
     - ``make typical`` run on a fresh clone of f68fca7 with an empty HOME: the self-test passes at typ in 7.0 minutes, layout included
   * - H1
     - a release from 20 mA to no load overshoots 172.8 mV at typ and 0 pF with 1 us edges and 205.0 mV with 300 ns edges, because the adaptive tail follows the load and collapses while the gate is still short
     - serious
     - an overshoot limiter in the core: a 3 um discharge NMOS on vout, fired by a gain stage ac-coupled to vout (0.6 pF, 1 MOhm), held on for about 1.5 us by a 0.25 pF hold, and armed through a copy of the replica so that it cannot fire below a few mA; the gain device is cascoded so that its trip is 12 mV at every corner; it rests at 0.22 uA at typ
     - the project's rows release_overshoot (1 us and 300 ns edges, 0 and 100 pF) and load_step_fast_overshoot at every corner: 87.2 mV and 87.3 mV at worst (slow, 300 ns, 0 pF, CI run of 543cd61); 43 to 138 mV over 20 mismatch seeds at each of slow and typ (300 ns, 0 pF, outside CI); the attempts in the design failures
   * - H2
     - a 1 Ohm short draws 302 to 491 mA, and its release lifts vout to 1.08 to 1.32 V
     - serious
     - open: a current limit with foldback and a power-good output
     - open
   * - H3
     - a test abort drops 20 mA of sinks in about 20 ns, and vout rises 191 to 251 mV
     - serious
     - each sink's gate discharges on disable through its rise resistor and a 72 kOhm fall resistor into an unfed copy of its reference finger, so it ramps off in 2.3 to 2.9 us whether its enable or test falls first
     - the project's rows abort_overshoot and abort_sink_fall at every corner, 0 and 100 pF (abort bench); planted fault sink_park_on_gate, which drops the sinks in 72 to 103 ns and fails abort_sink_fall; the limiter holds that fault's overshoot under 150 mV, so the overshoot row cannot see it
   * - H4
     - the production test fails good parts once iref moves by 5%, because the sinks copy iref
     - serious
     - open: a procedure that holds over iref's tolerance
     - open
   * - H5
     - start-up from a 7 us vin ramp peaks at 1.001 V at fast
     - serious
     - a 3.9 kOhm bound between the replica's drain and its mirror diode, so the adaptive tail no longer starves the input pair in dropout while vin is low
     - the project's row startup_ramp_peak (3, 7 and 30 us) at every corner; ``make startup-ramps`` from 50 ns to 300 us (characterisation notes)
   * - H6
     - the test mode cannot see the loss of the adaptive zero
     - moderate
     - open: a screen phase in the test mode
     - open
   * - J1
     - a current limit that follows iref, or folds back to a few mA, breaks the dropout row or latches into the test sinks and current-source loads
     - serious
     - open: the onset and the foldback are bounded as the finding states
     - open
   * - J2
     - the screen cannot reach the loads where the faults harm
     - serious
     - open
     - open
   * - J3
     - twenty seeds at typ cannot show that no good part fails a narrow window
     - moderate
     - open
     - open
   * - J4
     - the new rows and a longer test would take CI past 30 minutes
     - moderate
     - the new rows run on short benches (release on the loadstep bench, abort on a 20 us bench, ramps on the start-up bench); the characterisation notes keep a table of each bench's runs and core-minutes
     - CI run of d7508d7 on an otherwise idle machine: 24.0 minutes on 8 cores
   * - J5
     - the quiescent slack of 1.6 uA was shared with no allocation, and a discharge device coupled straight from vout cannot swing far enough
     - moderate
     - the limiter has a gain stage, a cascoded NMOS biased at 0.15 uA with a 0.21 uA load, and rests at 0.22 uA at typ; the replica bound and the sinks' fall path draw nothing outside test mode
     - row quiescent_stretch: 28.7 uA at typ (CI run of 543cd61), 1.3 uA under 30 uA

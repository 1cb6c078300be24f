Design review
=============

The plan was reviewed against the specification before the circuits were built, and again by a second reading of the plan and the specification. The first landing on transistors was then reviewed from its netlists, benches and sign-off run, with short benches on copies of the circuit (findings F1 to F9). Each finding is listed with the case that fails, its severity, the fix that the design carries and the run that covers it. Runs named as rows are part of ``signoff run signoff/gaynor.toml``; make targets are characterisation runs outside CI, and their results are recorded in the characterisation notes.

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
     - 32 uA tail; Cc of 5.5 pF after F2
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
     - rows startup_time and startup_peak at every corner, 0 and 100 pF; on the schematic the peak equals the settled output (0.901 V at most) and settling takes 3.7 to 9.3 us
   * - R7
     - the nulling ratio contradicts the zero placement
     - minor
     - Mz of three 5 um fingers beside MD's two, with a 4.5 uA floor current (F1, F2); Rz is measured in every loop-gain run
     - row phase_margin; the loopgain bench prints rz_ohm beside pm_deg; Rz is 6.1 to 7.1 kOhm at 0.1 mA and 1.0 to 1.1 kOhm at 20 mA on the extracted core (``make loop-margins``)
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
     - ``make no-iref``: without iref the output ends near 0.89 V at typ and fast on leakage, and falls to 0 V at slow; recorded in the characterisation notes
   * - R11
     - budget arithmetic
     - minor
     - corrected quiescent table and accuracy target
     - rows quiescent and output_accuracy
   * - S1
     - dead sinks or comparators stuck low still give test_pass = 1 and selftest_pass = 1
     - serious
     - the system bench passes only if each step's supply current is within 10% of its sinks and uv and ov each go high when vout is forced outside the window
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
     - a floor current of four bias units (4.5 uA) into MD bounds Rz at 6.6 to 7.7 kOhm and triples the pass current at no load; a fixed resistor in place of Mz gave no positive margin at slow for any value from 10 to 120 kOhm, so bounding Rz alone was not enough
     - the project's row no_load_ripple at every corner, 0 and 100 pF (noload bench, extracted core); no-load margins in ``make loop-margins``
   * - F2
     - Cc of 16 pF is about three times the need, so a fixed 67 Ohm in place of Mz still holds 62 degrees and supply rejection at 100 kHz is 23 dB
     - serious
     - Cc of 5.5 pF, the least in steps of 0.5 pF that holds 55 degrees in every case (5 pF gave 54.1 and 54.3 degrees); Mz of three fingers puts the zero near the output pole at 0.1 mA and 100 pF
     - row phase_margin and the stretch row psr_stretch at every corner; ``make fixed-rz`` (44.7 degrees at worst against 57.2 adaptive, schematic) and ``make no-feedforward``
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
     - the tester reads each step's supply current and forces vout outside the window once, as the system bench does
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

Design review
=============

The plan was reviewed against the specification before the circuits were built, and again by a second reading of the plan and the specification. Each finding is listed with the case that fails, its severity, the fix that the design carries and the run that covers it. Runs named as rows are part of ``signoff run signoff/gaynor.toml``; make targets are characterisation runs outside CI, and their results are recorded in the characterisation notes.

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
     - 32 uA tail, Cc of 16 pF for a unity-gain frequency of 1.5 to 1.9 MHz
     - rows load_step_undershoot and load_step_overshoot at every corner (loadstep bench); on the schematic, undershoot and overshoot are 80.5 and 92.7 mV at typ, 64.0 and 78.4 mV at slow, 96.1 and 106.7 mV at fast
   * - R2
     - the pass device leaks as much as the minimum load at ff, 85 C, 1.32 V
     - serious
     - 4.4 mm / 0.15 um pass device, 9 uA at VSG 30 mV and VSD 0.42 V; the amplifier output reaches vin minus 0.12 V
     - ``make pass-corners`` (27.8 mA at the slow end, 9.0 uA at the fast end, schematic); the 0.1 mA cases of loopgain and dropout at the fast corner
   * - R3
     - the amplifier output floor of 0.45 V leaves the pass device short of 20 mA at ss, -20 C, 1.1 V
     - serious
     - pass device sized for 27.8 mA at VSG 0.65 V and VSD 0.2 V (ss, -20 C); sinks within 3.5%
     - row dropout at the slow corner; ``make pass-corners``; ``make sink-currents``
   * - R4
     - four late samples cannot tell a well damped part from one whose nulling PMOS is open
     - serious
     - sink edges of 2.3 to 2.8 us, samples from count 4 to 95 of every step, comparator response under 153 ns
     - row selftest at every corner; the planted fault with the nulling PMOS stuck off is not built yet (signoff/pending)
   * - R5
     - the self-test starts and ends at no load, where the margin is 11 to 14 degrees
     - serious
     - benches keep the 0.1 mA load, the last step ends at 1 mA, a 0.1 mA bleed runs from the key match to the result, quiescent current is read only once vout is steady
     - rows selftest and quiescent; loop gain at no load is not run yet
   * - R6
     - start-up passes 1.0 V at the fast corner because the gate cannot follow the vin ramp
     - serious
     - soft-start of the amplifier's reference, held at gnd by a reset powered from vref while vin is low
     - rows startup_time and startup_peak at every corner, 0 and 100 pF; on the schematic the peak equals the settled output (0.901 V at most) and settling takes 3.7 to 9.3 us
   * - R7
     - the nulling ratio contradicts the zero placement
     - minor
     - N = 17.6; Rz is measured in every loop-gain run
     - row phase_margin; the loopgain bench prints rz_ohm beside pm_deg
   * - R8
     - the 15 mA sink starves a shared mirror node at turn-on
     - minor
     - each sink has its own 10 uA reference and degenerated mirror
     - ``make sink-currents`` (each sink's current against time for each enable)
   * - R9
     - the test can start before vout settles, and a key bit can race the clock
     - minor
     - settle wait with its timeout code 7; test_key and rst_n launched on the falling edge
     - row selftest; the late-settling case of the sequencer bench is not built yet
   * - R10
     - an rppd pull-up takes a quarter of the area
     - minor
     - long PMOS pull-up with its gate on vout
     - the no-iref run is not built yet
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
     - row selftest (key sent after three idle clocks); the retry case of the sequencer bench is not built yet

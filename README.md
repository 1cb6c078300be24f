# Gaynor

Gaynor is a capacitor-less 0.9 V low-dropout regulator in IHP SG13G2 for the always-on digital core of a power-management chip. It delivers 20 mA from a 1.1 to 1.32 V input into a 100 pF on-chip load, from -20 to 85 C. A PMOS pass device is driven by an NMOS-input error amplifier and stabilised by Miller compensation with a continuous adaptive zero-nulling PMOS, whose gate tracks the pass device so that the nulling resistor follows the pass device's 1/gm from 0.1 to 20 mA. A production test mode, entered by a pin key, steps internal 1, 4 and 15 mA sinks and checks the output with a window comparator through a SystemVerilog sequencer.

```
          vin ──────┬──────────────────────────────┬──────────────────────┐
                    │                              │                      │
 vref ─┬──► ┌───────┴──────┐ gate ┌────────────────┴───┐ vout             │
       │    │ ea, cascoded ├──────┤ pass and replica   ├──────┬──────┬────┤
       │ ┌─►│ soft-start   │   │  └─────────┬──────────┘      │      │    │
       │ │  └──────┬───────┘   │            │ rep             │    sinks  load
       │ │   nbias │           └── Cc ── Mz ┴── vout (miller) │  0.1/1/4/15 mA
       │ │  ┌──────┴───────┐       rzg = vout - |VGS,pass|    │      ▲ refs, enables
 iref ─┼─┼─►│ bias         ├── test-mode references ──────────┼──────┘
       │ │  └──────────────┘                                  │
       │ └── fb ── divider (rppd): vout, uv_tap, fb, ov_tap ──┘
       └───► window: uv = uv_tap < vref, ov = ov_tap > vref ──► sequencer ◄── clk, rst_n, test_key
```

## Results

All figures below are from the schematic with estimated wire loads (no block is drawn yet), from the run `signoff run signoff/gaynor.toml`, worst case over the typ, slow and fast corners unless a corner is named. The output accuracy is from the 40 fixed mismatch seeds of that run.

| Row | Specification | Worst | Where |
| --- | --- | --- | --- |
| output shift 0.1 to 20 mA at vin 1.1 V | within 25 mV | -5.1 mV | fast |
| phase margin, 0.1 to 20 mA, 0 and 100 pF | at least 45 deg | 76 deg | fast, 0.1 mA, 100 pF |
| load-step undershoot, 1 us edges | under 150 mV | 96 mV | fast |
| load-step overshoot, 1 us edges | under 150 mV | 107 mV | fast |
| load regulation, vin 1.2 to 1.32 V | under 0.5 mV/mA | 0.21 mV/mA | fast, 1.2 V |
| output error, 40 seeds, slow, 1.1 V, 0 C | within 3% | -0.49% | seed 24 |
| start-up time to 1% | under 20 us | 9.3 us | slow |
| start-up peak | under 1.0 V | 0.901 V | typ |
| quiescent current, typ, 1.2 V, no load | under 60 uA | 44 uA | typ |
| supply rejection at 100 kHz, 20 mA (stretch) | at least 30 dB | 23 dB, missed | slow |
| quiescent current (stretch) | under 30 uA | 44 uA, missed | typ |
| self-test of the whole circuit, no external load | passes | passes | every corner |
| line step 1.1 to 1.32 V, 1 us edges (project row) | within 72 mV | 23 mV | fast, 20 mA |

The verdict of that run is SIGNOFF OPEN: the rows of the model, the sequencer's own bench and flow, and the drawn core are not built yet and stand in `signoff/pending`.

## Ports

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vin | supply | 1.1 to 1.32 V | input rail, also the supply of the window comparator and the sequencer |
| gnd | supply | 0 V | ground and substrate |
| vout | output | 0.9 V, 0.1 to 20 mA | regulated output |
| vref | input | 0.7 V | reference from the bench, through 10 kOhm |
| iref | input | 1 uA into the pin | bias reference current |
| clk | input | 10 MHz, vin levels | tester clock |
| rst_n | input | vin levels | low holds the sequencer in reset and every sink off |
| test_key | input | vin levels | serial key 8'hA5, MSB first, launched on the falling clock edge |
| test_done, test_pass | output | vin levels | end of the test and its result |
| fail_step[2:0] | output | vin levels | first failing step, 0 when none failed, 7 when vout never settled |

## Test mode

While idle the sequencer compares the last eight bits of test_key with 8'hA5 on every clock, so idle clocks before the key and a resent key are accepted. On a match it turns on the test references and a 0.1 mA bleed sink, waits until uv and ov read low for 32 clocks in a row (fail_step 7 after 512 clocks), then runs four steps of 96 clocks with the sinks at 1, 1 + 4, 1 + 4 + 15 and 1 mA. uv and ov are sampled from count 4 to 95 of every step. The result holds until rst_n falls.

## Tools

`signoff` is required: it is the project's sign-off, and it runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The other tools are ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's vlnggen script), Python 3, make and the IHP SG13G2 kit under `$PDK_ROOT`.

## Commands

    make typical    # the whole circuit with its sequencer at the typical corner
    make test       # unit tests, the co-simulation smoke test, and signoff run on each configuration

`.ci/run` installs what the tests use and calls `make test`. Characterisation runs outside CI: `make pass-corners` (pass drive at ss, -20 C and leakage at ff, 85 C), `make sink-currents` (each sink's current against time for each enable), `make window-response`, `make cosim-smoke` and `make line-fast-edges` (the line step with 100 ns edges).

## Files

| Path | Contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block; gaynor.spice wires them; divider.spice is generated by divider.py |
| benches/ | ngspice decks, and measure.py, which turns what they write into figures |
| rtl/ | the sequencer and its d_cosim wrapper |
| signoff/ | the copied lock, gaynor.toml and the pending list |
| char/ | configurations of the characterisation runs |
| mk/ | make rules of the sequencer build and the characterisation runs |
| doc/ | design review table, design failures, pass device table |
| tests/ | tests of measure.py; tests/cases holds their decks and the co-simulation smoke test |

# Gaynor

Gaynor is a capacitor-less 0.9 V low-dropout regulator in IHP SG13G2 for the always-on digital core of a power-management chip. It delivers 20 mA from a 1.1 to 1.32 V input into a 100 pF on-chip load, from -20 to 85 C. A PMOS pass device is driven by an NMOS-input error amplifier and stabilised by Miller compensation with a continuous adaptive zero-nulling PMOS, whose gate tracks the pass device so that the nulling resistor follows the pass device's 1/gm from 0.1 to 20 mA. A resistor beside it holds the zero at no load, and the amplifier's tail follows the load, so the loop is stable from no load to 20 mA. An overshoot limiter on vout holds a release to no load, and the test sinks ramp off by themselves when the test is aborted. A production test mode, entered by a pin key, steps internal 1, 4 and 15 mA sinks, checks the output with a window comparator through a SystemVerilog sequencer, and ends with a check phase in which both comparators must assert.

```
          vin ──────┬──────────────────────────────┬──────────────────────┐
                    │                              │                      │
 vref ─┬──► ┌───────┴──────┐ gate ┌────────────────┴───┐ vout             │
       │    │ ea, cascoded ├──────┤ pass and replica   ├──────┬──────┬────┤
       │ ┌─►│ soft-start   │   │  └─────────┬──────────┘      │      │    │
       │ │  └──────┬───────┘   │            │ rep             │    sinks  load
       │ │   nbias │           └─ Cc─Mz‖rz1 ┴── vout (miller) │  0.1/1/4/15 mA
       │ │  ┌──────┴───────┐       rzg = vout - |VGS,pass|    │      ▲ refs, enables
 iref ─┼─┼─►│ bias         ├── test-mode references ──────────┼──────┘
       │ │  └──────────────┘                                  │
       │ │                   limiter: dump on vout, fired ────┤
       │ │                   by a gain stage ac-coupled to it │
       │ └── fb ── divider (rppd): vout, uv_tap, fb, ov_tap ──┘
       └───► window: uv = uv_tap < vref, ov = ov_tap > vref ──► sequencer ◄── clk, rst_n, test_key
```

## Results

The figures below are from `signoff run signoff/gaynor.toml` in the CI run of d7508d7 on a clean clone with an empty HOME, which took 24.0 minutes on 8 cores. The Source column says what each figure was simulated on. "Extracted" means every block of the regulator (error amplifier, Miller network, limiter and bias, pass device, divider, window comparator and sinks) from its extracted layout, with only the wiring between the blocks given as the capacitance and strap resistance of the drawn assembly, and the sequencer as RTL or standard cells. signoff's table labels these rows "on the schematic" because the standard cells that stand in for the sequencer's input cells come from SPICE, and its log names them. Each figure is the worst over typ, slow and fast unless a corner is named.

| Row | Specification | Worst | Where | Source |
| --- | --- | --- | --- | --- |
| output shift 0.1 to 20 mA at vin 1.1 V | within 25 mV | -0.69 mV | slow | extracted |
| phase margin, 0.1 to 20 mA, 0 and 100 pF | at least 45 deg | 74.9 deg | fast, 0.1 mA, 100 pF | extracted |
| load-step undershoot, 1 us edges, 0 and 100 pF | under 150 mV | 96.1 mV | fast, 100 pF | extracted |
| load-step overshoot, 1 us edges, 0 and 100 pF | under 150 mV | 70.4 mV | slow, 0 pF | extracted |
| load regulation, vin 1.2 to 1.32 V | under 0.5 mV/mA | 0.030 mV/mA | fast, 1.2 V | extracted |
| output error, 40 seeds, slow, 1.1 V, 0 C | within 3% | -0.38% | seed 23 | extracted |
| start-up time to 1% | under 20 us | 9.4 us | slow | extracted |
| start-up peak | under 1.0 V | 0.909 V | fast | extracted |
| quiescent current, typ, 1.2 V, no load | under 60 uA | 28.7 uA | typ | extracted |
| supply rejection at 100 kHz, 20 mA (stretch) | at least 30 dB | 35.8 dB, met | slow | extracted |
| quiescent current (stretch) | under 30 uA | 28.7 uA, met | typ | extracted |
| self-test of the whole circuit, no external load | passes | passes | every corner | extracted |
| release from 20 mA to no load, 1 us and 300 ns edges (project row) | under 150 mV | 87.2 mV | slow, 300 ns, 0 pF | extracted |
| load step with 300 ns edges, undershoot (project row) | under 150 mV | 148.7 mV | fast, 100 pF | extracted |
| load step with 300 ns edges, overshoot (project row) | under 150 mV | 87.3 mV | slow, 0 pF | extracted |
| test abort, every enable, the bleed and test falling from 20 mA of sinks (project row) | under 150 mV | 30.2 mV | slow, 100 pF | extracted |
| sink current's fall in that abort (project row) | at least 2 us | 2.69 us | fast | extracted |
| start-up peak, vin ramps of 3, 7 and 30 us (project row) | under 1.0 V | 0.957 V | fast, 7 us | extracted |
| line step 1.1 to 1.32 V, 1 us edges (project row) | within 72 mV | 30.0 mV | slow | extracted |
| phase margin, 0.1 mA, 100 pF, iref 0.8 and 1.2 uA (project rows) | at least 45 deg | 73.7 deg | fast, 1.2 uA | extracted |
| no-load step 0 to 0.1 mA and back, 100 ns edges (project row) | under 150 mV | 81.6 mV | typ | extracted |
| ringing 2 to 5 us after each no-load edge (project row) | under 2 mV | 1.29 mV | typ | extracted |
| no-load ripple, divider only, 0 and 100 pF (project row) | at most 2 mV | under 0.001 mV | every corner | extracted |
| phase margin, 0.1 mA, 100 pF, 20 seeds, slow (project row) | at least 45 deg | 81.7 deg | seed 14 | extracted |
| window trip points, 40 seeds, slow (project rows) | -9 to -7% and 7 to 9% | -8.21 to -7.84% and 8.09 to 8.56% | slow | extracted |
| enables with rst_n open (project row) | under 10% of vin | 0.017% | typ | extracted |

Every row is met, and `signoff/pending` lists nothing, so every configuration ends SIGNOFF PASS. The undershoot with 300 ns edges meets its row by 1.3 mV. The sequencer's bench around the model (18 cases) gives no failure, and its Icarus reset test no unknown output. Six planted faults are caught. The nulling PMOS stuck off (netlist and layout) and the feed-forward capacitor wired to gnd (netlist and layout) fail the phase-margin row, the well of Mz and MD strapped to the wrong track fails LVS of the core, the replica's fingers drawn 20 nm short fail LVS of the pass cell, and a sample window one count short in the sequencer fails its bench. Each sink's park switch wired across its gate (netlist and layout) drops the sinks in 72 to 103 ns in an abort and fails the row of the sinks' fall. The limiter holds that fault's overshoot under 150 mV, so the abort's overshoot row cannot see it (characterisation notes, Test abort).

Each drawn block has its own configuration, which ends SIGNOFF PASS with DRC, LVS and one row on the block alone (extracted, worst of the three corners, same CI run):

| Configuration | Row | Limit | Worst |
| --- | --- | --- | --- |
| core | Rz at 0.1 mA over Rz at 20 mA | at least 3 | 42.3 |
| pass | pass-to-replica current ratio against 440, 0.1 to 20 mA, drains equal | within 1% | under 0.001% |
| divider | taps against their unit counts, with wire resistance | within 0.3% | 0.104% |
| window | trip points against vref | within 2 mV | 0.37 mV |
| sinks | 1, 4 and 15 mA legs, each alone, 10 uA references | within 10% | 4.56% |
| regulator | phase margin of the whole extracted regulator, six load and capacitance cases | at least 45 deg | 74.7 deg (fast) |

The regulator configuration also checks the assembly's abstract (build/lef/ldo.lef). The real-number model (model/regulator.sv) takes its parameters from block runs at each corner on the extracted blocks. In the same CI run its load-step undershoot differed from the transistors' by 2.5% (typ), 1.9% (slow) and 13.3% (fast), and the sequencer's OpenROAD flow gave 9.70 ns setup slack, 0.122 ns hold slack and no route violation. The model leaves out the limiter, which acts on overshoots only. The whole IP measures about 0.109 mm2, the drawn assembly 93,226 um2 and the sequencer's die 15,568 um2 (datasheet, Area). What the drawing costs against the schematics is in the characterisation notes (Drawing cost).

![Drawn regulator](doc/regulator_layout.png)

Every block of the regulator is drawn, and the picture shows the assembly (build/gds/regulator.gds, 388.8 um by 239.8 um, `make layout-png`). The core is at the upper left, with the two plates of Cc, the soft-start capacitor and, below Cc, the limiter, and the sinks are at the upper right. Below the channel of signal tracks are the pass array, under the Miller network so that its replica is 70.5 um from MD, the divider with its feed-forward capacitor and the window comparator. The output buses run along the bottom, vout on TopMetal1 and gnd on TopMetal2. Each block has a configuration of its own with DRC, LVS and one row on the block alone, and the assembly's configuration adds the abstract and the phase margin of the whole extracted regulator.

## Datasheet

The ports, their levels, the test mode and its timing, the tester's procedure, the area and the source of every figure are in the datasheet (doc/datasheet.md).

## Tools

`signoff` is required: it is the project's sign-off, and it runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. The other tools are ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's vlnggen script), Python 3 with the klayout module (from PyPI, and matplotlib for `make plots`), make and the IHP SG13G2 kit under `$PDK_ROOT`.

## Commands

    make typical    # the whole circuit with its sequencer at the typical corner, on a fresh clone
    make test       # unit tests, the drawn blocks, the co-simulation smoke test, and signoff run on each configuration

`.ci/run` installs what the tests use and calls `make test`. `make layout` draws every block and the assembly into build/gds/, extracts each with `signoff extract`, folds the extractions into the netlists that the benches simulate (build/merged/) and writes the assembly's abstract (build/lef/ldo.lef). `make layout-png` redraws the committed pictures. Characterisation runs outside CI, and each writes build/char/:

| Target | Run |
| --- | --- |
| `make pass-corners` | pass drive at ss, -20 C and leakage at ff, 85 C |
| `make sink-currents` | each sink's current against time for each enable |
| `make window-response` | window comparator delays at 20 mV overdrive |
| `make cosim-smoke` | the sequencer in d_cosim with stand-in comparator outputs |
| `make line-fast-edges` | the line step with 100 ns edges |
| `make loop-margins` | loop gain at no load, 0.1, 1 and 20 mA, 0 and 100 pF, extracted core and schematic |
| `make fixed-rz` | loop gain and the no-load step with Mz and with nine fixed resistors from 0.5 to 70 kOhm in its place, on patched copies, about 15 minutes on four cores |
| `make no-feedforward` | the same without the feed-forward capacitor, on a patched copy |
| `make no-iref` | power-up with the iref pin open |
| `make crossings` | the main benches at ff, 85 C, 1.1 V; ss, -20 C, 1.32 V; and each process with the other passive corner |
| `make model-parameters` | the model bench at typ, slow and fast, leaving each corner's parameters in build/model/ |
| `make model-records` | phase margin against load, supply rejection and other load-step edges on the model, written to doc/model_records.md |
| `make seq-flow` | the sequencer through the kit's OpenROAD flow, about 90 s |
| `make seq-bench` | the sequencer's bench around the model and its reset test, about 90 s on two cores |
| `make start-up` | the start-up bench at typ, slow and fast, for the datasheet's curve |
| `make startup-ramps` | the start-up peak and settling for vin ramps from 50 ns to 300 us at typ, slow and fast, about 19 minutes on three cores |
| `make drawing-cost` | phase margin, load regulation and the load steps at typ, slow and fast with every block as schematic, to set against signoff's extracted run |
| `make plots` | the datasheet's curves from the model records, the model bench at typ and the start-up runs |

## Files

| Path | Contents |
| --- | --- |
| circuits/ | one SPICE subcircuit a block; gaynor.spice wires them; divider.spice is generated by divider.py |
| benches/ | ngspice decks, measure.py, which turns what they write into figures, and the command scripts of the model, the flow and the sequencer's bench, whose testbenches around the model are sequencer_tb.sv and sequencer_reset_tb.sv |
| layout/ | one klayout.db script a drawn block (core.py, pass.py, divider.py, window.py, sinks.py), drawing.py, which holds the layers, the routing grid and the drawing helpers that they share, regulator.py, which places them and draws the straps between them, and snapshot.py, which draws the pictures |
| extract/ | merge_fingers.py, which folds an extracted netlist for simulation, and lef.py, which writes the assembly's abstract |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model, its parameter extraction and the records run on it |
| flow/ | the OpenROAD configuration and SDC of the sequencer |
| signoff/ | the copied lock, gaynor.toml, one configuration for each drawn block and regulator.toml for the assembly, and the pending list |
| char/ | configurations and patched variants of the characterisation runs |
| mk/ | make rules of the sequencer build, the layout and the characterisation runs |
| doc/ | datasheet and its curves (plots.py), design review table, design failures, characterisation notes, model records, pass device table |
| tests/ | tests of measure.py, of the folding, the abstract and the probe split; tests/cases holds their inputs and the co-simulation smoke test; tests/faults holds the planted faults |

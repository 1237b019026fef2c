# Pitra

Pitra is the residue amplifier between the two stages of a 40 MS/s pipelined-SAR ADC for an industrial motor-control chip. It amplifies the residue by exactly 8 and is meant to settle to 1 mV in 10 ns, which the drawn stage misses at every corner today. It is a pseudo-differential switched-capacitor stage around two self-biased ring amplifiers, in IHP SG13G2 with sg13_lv MOS, rsil resistors and cap_cmim capacitors. It runs from 1.08 V to 1.32 V over a junction range of -40 C to 125 C, and it wakes up from power-down in a defined number of clock cycles.

Every block is transistors, the ring amplifier, its dead-zone bias and the common-mode feedback are drawn, and a real-number model of the stage and a self-checking sequencer bench come with it. The whole stage amplifies a full-scale sequence at the typical corner, but the slow and fast corners are still open. The table below shows where each row stands, `doc/datasheet.rst` is the user guide, and `doc/ringamp_bias.rst` with `doc/design_notes.rst` shows what was tried at the corners.

## Block diagram

```
            CLK   PD  RST_N                       READY
             |     |    |                           ^
             |   +-v----v---------------------------+--+
             |   | wake-up sequencer (kit cells)       |
             |   +----+---------------+----------------+
             |        | PWR_EN        | AZ_HOLD
             v        v               v
        +-----------------------------------+     +--------------------------+
        | clkgen: P1, P1E, AZ, P2, EN, HOLD |     | bias: power switch VDDA  |
        +-----------------------------------+     | to VDDR, VCMB, clamps    |
                        | phases                   +--------------------------+
   VINP --+  sampler  +-v----------------+                  | VDDR
          |  (P1 in,  | capnet (8 Cs, Cf,|  +---------+     v
   VINN --+  P2 short)| Cbp, reset)  SUM +--> ringamp +--+---------> VOUTP
                      +-------------+----+  +----^----+  |
                                    | (one half shown)   | TRIM
                      dzbias -------+ DZBP, DZBN    cmfb <+----> VOUTN
```

Each half is a ring amplifier (ringamp) whose stage-1 gate is the summing node. In phase 1 (CLK low) the input is sampled on 8 unit capacitors against the stage-1 trip point, and the output is reset to VCM. In phase 2 (CLK high) the two bottom-plate nodes are shorted, stage 3 is released, and the differential charge moves to the feedback unit, so the output is eight times the input. The dead zone of each ring amplifier is the drop across an rsil resistor between the halves of stage 2. The large stage-3 pair, driven from the resistor ends, slews and stops about 120 mV short of the target; a small pair driven from taps inside the resistor, with a smaller dead zone, finishes the last part linearly.

## Results

Figures come from the last `signoff run` on `signoff/pitra.toml` (every cell as its schematic, with estimated wire loads and junction areas on every MOS) and on `signoff/core.toml` (the drawn ringamp, dzbias and cmfb from their C-only extraction, the other cells as schematics), in the clean-clone CI run. The typical column is the tt corner (1.2 V, 27 C), and the worst column names the corner with the least margin. The "model and ..." rows compare the real-number model with the netlist named. Rows marked pending stand in `signoff/pending` with their reason. `doc/datasheet.rst` holds the same table with each row's description, and `make datasheet` writes both tables again from the last runs.

<!-- results table: written by scripts/datasheet_table.py from the last sign-off runs; run make datasheet -->
| Row | Limit | Typical (tt) | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| `settle_full_scale` | at most 10 ns | 9.41 ns | 39.5 ns, ff_hot | schematic | missed, pending |
| `settle_quarter_scale` | at most 10 ns | 8.96 ns | 39.5 ns, ss_cold | schematic | missed, pending |
| `settle_60msps` (stretch) | at most 6.5 ns | 9.41 ns | tt only | schematic | missed (stretch), pending |
| `gain_error` | -1 to 1 % | -0.404 % | -32.6 %, ff_hot | schematic | missed, pending |
| `gain_error_mismatch` | -1 to 1 %, mean ± 3 sigma of 20 samples | -0.816 to -0.102 % | -35.3 %, ff_hot, 3sigma of 20 samples | schematic | missed, pending |
| `input_noise` | at most 200 uV | 108 uV at temp=125 | 115 uV, ff_hot temp=125 | schematic, estimate | met |
| `power` | at most 1 mW | 0.929 mW | tt only | schematic | met |
| `powerdown_current` | at most 5 uA | not run at tt | 3.87 uA, ff_hot | schematic | met |
| `wakeup` | at most 20 cycles | 15 cycles | 41 cycles, ss_hot | schematic | missed, pending |
| `model_agreement` | at most 2 mV | 0.241 mV | 11.9 mV, ff_hot | model and schematic | missed, pending |
| `pipeline_sndr` (stretch) | at least 60 dB | 64.3 dB | tt only | model and schematic | met (stretch) |
| `function_typical` | at most 6 mV | 1.95 mV | tt only | schematic | met |
| `function` | at most 6 mV | 1.95 mV | 144 mV, ff_hot | schematic | missed, pending |
| `stability` | at most 1 mV | 0.00155 mV | 301 mV, ss_cold | schematic | missed, pending |
| `startup` | at most 20 cycles | 15 cycles | 41 cycles, ss_hot | schematic | missed, pending |
| `sequencer_bench` | at most 0 failures | 0 failures | tt only | RTL | met |
| `sequencer_reset` | at most 0 outputs | 0 outputs | tt only | RTL | met |
| `flow_setup_slack` | at least 0 ns | 5.77 ns | tt only | routed gates | met |
| `flow_hold_slack` | at least 0 ns | 0.119 ns | tt only | routed gates | met |
| `flow_derate` | at least 5 % | 5 % | tt only | routed gates | met |
| `flow_route_violations` | at most 0 violations | 0 violations | tt only | routed gates | met |
| `output_common_mode` | at most 30 mV | 4.2 mV | 69.1 mV, ss_cold | schematic | missed, pending |
| `stage2_current_cold` | at least 20 uA | not run at tt | 32.6 uA, ss_cold | schematic | met |
| `ringamp_lock` | at most 1 mV, every one of 20 samples | not run at tt | 5.23 mV, ff_hot sample 7 | schematic | missed, pending |
| `flow_gating_slack` | at least 0 ns | 0.129 ns | tt only | routed gates | met |
| `model_cap_ratio` | 7.92 to 8.08 ratio | 8 ratio | tt only | model and schematic | met |
| `cmfb_sensing` | at most 30 mV | 23.7 mV | 31.4 mV, ff_hot | extracted | missed, pending |
| `ringamp_ripple` | at most 1 mV | 0.00151 mV | 12.1 mV, ss_cold | extracted | missed, pending |
| `dzbias_startup` | at most 100 ns | 35.4 ns | 63.1 ns, ss_hot | extracted | met |
| `settle_full_scale_extracted` | at most 10 ns | 10.2 ns | 39.5 ns, ff_hot | extracted | missed, pending |
| `settle_quarter_scale_extracted` | at most 10 ns | 10.1 ns | 39.5 ns, ss_cold | extracted | missed, pending |
| `model_agreement_extracted` | at most 2 mV | 0.24 mV | 17.1 mV, ff_hot | model and extracted | missed, pending |
<!-- end of results table -->

Every cell passes DRC with the kit's KLayout deck and matches its schematic in LVS (ringamp 28 devices, dzbias 7, cmfb 22). The deck does not measure the wide-line spacing rules of Metal1 to Metal5 (rules e and f of Metal1 and Metal(n) in the kit's design rules) between two lines that are both wider than the rule's width (it flags a narrow line beside a wide one), so `scripts/wide_space.py` measures those rules on the three cells in `make layout` and fails the build on any marker. It finds none in the cells as drawn now; the two 10 um holding capacitors of dzbias keep 0.8 um between their Metal5 plates, against the 0.6 um of Metal(n) rule f.

![Full-scale settling at tt](doc/settle_tt.png)

The plot shows the error from the final value of the two held full-scale steps of the settle bench at tt (schematic, sign-off run); the dashed lines are the 1 mV band and the red line the 10 ns limit. `make plots` draws it again from the last sign-off run with `scripts/plot_settle.py`.

In the wake-up, start-up, power and power-down benches the sequencer is the Yosys netlist of kit standard cells (`scripts/synth_sequencer.sh`), simulated with the kit's cell netlists, so its power and leakage are counted. No bench runs the RTL in ngspice through d_cosim any more. The power figure counts the bench's CLK driver, which runs from VDDA. The noise figure is an estimate from .noise (ngspice has no periodic noise analysis), as the noise bench says. Sign-off puts a 100 Gohm shunt from every node to ground (`rshunt` in the configurations' options), so that every operating point converges without ngspice's transient fallback; it moves the tt figures by less than 1 %.

The project adds rows of its own:

| Row | Bench | What it holds |
|---|---|---|
| `output_common_mode` | function | The output common mode lies at most 30 mV from VCM at every sampling edge, which keeps each output inside the 0.35 V to 0.85 V swing for which stage 3 and the next-stage switch are sized. |
| `stage2_current_cold` | optable | At ss_cold each half of stage 2 carries at least 20 uA, enough to slew the stage-3 gates (about 20 fF) by 0.3 V in 0.3 ns. |
| `ringamp_lock` | ringamp | One ring-amplifier half in closed loop with its capacitors, the real sampler and a next-stage load leaves at most 1 mV of ripple (in the differential scale of the stage) over the last 5 ns of a held amplify phase, for each of 20 mismatch samples at ss_cold and at ff_hot. |
| `model_cap_ratio` | model | Cs over Cf of one half, from the capacitor-network simulation that sets the model's gain, lies within 1 % of 8 (tt). |
| `cmfb_sensing` | cmfb (core) | On the drawn cmfb, TRIM against VCMB differs by at most 30 mV from the output common mode against VCM at the end of every amplify phase. |
| `ringamp_ripple` | ringamp (core) | The drawn ring-amplifier half locks in its block bench, with at most 1 mV of ripple at the end of a held amplify phase. |
| `dzbias_startup` | dzbias (core) | Both lines of the drawn dead-zone bias come within 1 % of final at most 100 ns after power-down is released, half of the auto-zero hold that follows. |
| `settle_full_scale_extracted`, `settle_quarter_scale_extracted`, `model_agreement_extracted` | settle, model (core) | The specification's settling and model rows on the whole stage with the extracted ringamp, dzbias and cmfb. |

![core layout](doc/core_layout.png)

The core as `layout/core.tcl` draws it: the two ring-amplifier halves, instances of one cell in the same orientation (40 by 41 um each), the dead-zone bias between them (45.5 by 33 um) and the common-mode feedback above (44 by 35 um). Every dead-zone and replica resistor is a row of 25 um rsil unit bars of one orientation, with a shorted dummy bar at each end, and the stage-1 and stage-2 devices sit between dummies. The three cells are DRC clean and match their schematics in LVS in `signoff/core.toml`; the picture is not wired between the cells. `make plots` draws it again from the built GDS with `scripts/plot_layout.py`.

Sign-off gives every bench of a configuration the same netlist of a cell, and the noise row is specified on the schematic, whose deck reads device capacitances by their schematic names. The stage configuration `signoff/pitra.toml` therefore simulates every cell as its schematic with estimated wire loads, and `signoff/core.toml` runs the settle and model benches on the extracted core (listed as a `tool:` item in `signoff/pending`).

Five planted faults are checked by sign-off:

| Fault | Slip | Caught by |
|---|---|---|
| `dz_resistor_tenth.patch` | the dead-zone resistor at a tenth of its length | `function_typical`, from a common-mode oscillation at tt |
| `cs_unit_shorted.patch` | one Cs unit wired to the summing node on both plates | `model_cap_ratio` (ratio 7) |
| `ready_early.patch` | the sequencer's settle count one short, so READY rises a cycle early | `sequencer_bench` |
| `cmfb_gate_wrong_phase.patch` | a cmfb refresh switch on the wrong phase bus in the layout script | LVS (core) |
| `dzbias_replica_short.patch` | the replica resistor of dzbias tapped two unit bars short in the layout script | LVS (core) |

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. |
| ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` | Every bench |
| Magic with the kit's tech files | The core layout from `layout/core.tcl` |
| KLayout with its Python module | The layout's wide-line spacing check, `scripts/wide_space.py`, and the layout plots |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD | The sequencer's flow, `flow/run_flow.sh` |
| Icarus Verilog 13 | The stage model, the converter model, the sequencer bench and reset test |
| Yosys with the kit's standard-cell Liberty | The sequencer as kit cells for the transistor benches |
| Python 3 with pytest, numpy and matplotlib | The measurement scripts and their tests, the SNDR spectrum, the datasheet plots |

The stage model has real-valued ports (`input real`), which Icarus 13 simulates. Verilator 5 lints the model and the RTL, but it is a two-state simulator, so the reset test, which must fail on any unknown output, can't run there, and the model's delays would need `--timing`. ngspice's d_cosim passes digital ports only, so the model is never placed in a SPICE deck.

## Use

Set up and run the stage at typical, printing each bench's figures:

```
make typical
```

Run the tests, the same command that CI runs (it builds the sequencer, tests the measurement scripts, runs `signoff run` on every configuration, prints `signoff/pending` and the CPU time of each bench):

```
make test
```

`make typical CORNER=ss_cold` runs the same benches at another corner. `make layout` draws the core cells into `build/layout` and checks their wide-line spacing (CI does this before sign-off). `make flow` takes the sequencer through the stock OpenROAD flow into `build/flow` and times it at the slow and fast corners with a 5 % derate (about 2 minutes; sign-off runs the same script as its `flow` bench). `make review` reruns the operating-point table, the switch on-resistance sweep and the loop-gain table (differential and common-mode loop gain, crossover and margins at the five corners) into `review/results`. `make crossings` runs the block benches, the ring-amplifier bench, and the settle and stability benches at seven crossing corners (`review/crossings.toml`) into `review/results/crossings.txt`. `make blocks` runs the block benches in `tests/blocks` at tt, outside sign-off. `make cpu` measures the CPU time per simulated clock cycle. `make datasheet` writes the datasheet's electrical table and curves from the last sign-off runs.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | One subcircuit a file: ringamp, dzbias, capnet, sampler, cmfb, bias, clkgen; the top levels pitra_core and pitra |
| `rtl/` | The wake-up sequencer |
| `model/` | The real-number model of the stage (`pitra_model.sv`) and the two-stage converter around it (`pipeline_sar.sv`) |
| `flow/` | The sequencer's flow configuration, constraints and the script that runs and times it |
| `benches/` | One deck a row, the bench fixture, the command benches (`model.sh`, `sndr.sh`, `seqbench.sh`) with their testbenches, and the measurement scripts `measure.py`, `noise.py`, `model.py` and `sndr.py` |
| `layout/` | The Magic script that draws ringamp, dzbias and cmfb from the kit's device generators |
| `review/` | The operating-point table, switch sweep, loop-gain table and crossing corners, with their results |
| `signoff/` | The configurations (`pitra.toml` for the stage, `core.toml` for the drawn core), the copied lock, and `pending` |
| `tests/` | Tests of the measurement scripts, block benches, planted faults in `tests/faults`, and test inputs in `tests/cases` |
| `doc/` | The datasheet with its generated table and plots, the design review table, the design notes and the ring-amplifier bias plan |

## CPU time

The clean-clone CI run that made the figures above took 18.5 minutes on 8 cores, against the 30 minutes that the specification aims at (an earlier run of nearly the same tree took 15.3 minutes). The ngspice analysis time of the stage configuration's deck benches in that run, summed over corners and samples:

| Bench | Runs | CPU seconds |
|---|---|---|
| function | 5 | 184 |
| gain (with 100 mismatch samples) | 105 | 2,358 |
| noise | 3 | 10 |
| pdcurrent | 1 | 173 |
| power | 1 | 263 |
| ringamp (40 mismatch samples) | 40 | 672 |
| settle | 5 | 268 |
| stability | 5 | 86 |
| startup | 5 | 858 |
| wakeup | 5 | 1,070 |

The wake-up and start-up benches carry the sequencer as 33 kit cells and end 26 cycles after the release, with a 200 ps step limit. They took 660 to 910 s a corner, and CI 42.5 minutes, when they ran 40 cycles with the 42-cell sequencer and some slow-corner operating points fell back to a transient. The command benches (model at every corner, sndr, seqbench, flow) are not in the table. CI prints the table for every run (`scripts/bench_times.py`), and `make cpu` measures the CPU time per simulated clock cycle.


# DENSH

DENSH is the sample-and-hold channel of the housekeeping ADC on an IHP SG13G2 power-management chip. It samples divided rail and battery voltages of 0.3 to 1.5 V at 1 MS/s and holds each one for 500 ns at the ADC input. The hold capacitance is split into Csh1 (1 pF) and Csh2 (3 pF) around a cascode inverting amplifier, after Xu and Friedman, "A CMOS Miller Hold Capacitance Sample-and-Hold Circuit to Reduce Charge Sharing Effect and Clock Feedthrough", Sections IV and V. In hold the Miller loop keeps the hold node still while the mux bus takes its share of the charge, so the error from the bus parasitic Cp falls to Cp (Vref - Vin) / (A Csh2), and the injection of the track switch is divided by the amplifier gain A.

The channel is hand-written SPICE on sg13_hv devices and cap_cmim capacitors, with a SystemVerilog sequencer that is co-simulated through Verilator. The hold core (switches, amplifier, capacitor array and bias) is drawn in Magic from the kit's device generators by `layout/densh_core.tcl`, and every channel bench simulates its extraction. The buffer and the test mux stay schematic, with estimated wire loads. A real-number SystemVerilog model takes its parameters from block simulations at each corner and is compared with the extracted channel, and `tools/dcmeter.py` turns slow DC-meter readings of the test bus into gain error, pedestal and droop for production test.

```
            1k             smp               rd
 source --/\/\--+-- vin --o o--+-- x --+---o o---+-- bus --[buffer]--+-- out (2 pF)
                |              |       |         |                   |
              Cin 1p         Csh1    Csh2      Cp 1p                 tm
                |              |       |         |                   |
               vss             y       z        vss               tbus (10 pF)
                               |       |
                               +-[amp]-+   inverting, y in, z out
                               +--az---+
                                       vref --rst-- bus

 densh_seq (16 MHz, both edges) --> az smp rst rd tm --> sg13g2_buf_1 on vddl --> level shifters
```

![Layout of the hold core, 223.9 um by 118.6 um](doc/densh_core_layout.png)

The capacitor array is on the east, with Csh1 in the centre of a 4 x 4 common-centroid block and a ring of dummies. y leaves it in a vss-shielded line straight into the amplifier, whose 4 pF load on z covers the west of its cell, with the bias west of it, and the switches with their level shifters lie under the amplifier.

The hold amplifier is a current-mirror cascode amplifier with a pmos input pair, y on one gate and vref on the other, so its trip point is vref and does not follow vdd. The auto-zero switch az is a single nmos. The buffer is a two-stage amplifier at unity gain whose class-AB output stage takes its quiescent current from a translinear loop at every instant, with no stored gate charge.

## Results

The figures come from `.ci/run` on a clean clone of commit 2aef58a on 2026-12-25 (`signoff run` of `signoff/densh.toml` and `signoff/densh_core.toml`, 8 cores). Rows marked extracted ran with the extracted hold core in the channel and the buffer, test mux and phase drivers as schematics. Rows marked schematic come from benches that include the blocks directly. signoff's own table calls the mixed channel runs "schematic", although the run decks hold the extracted core. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives), fast_hot (ff, 3.6 V, 125 C, bcs passives) and slow_hot (ss, 3.6 V, 125 C, wcs passives).

| Row | Limit | Netlist | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| function, worst held error | at most 30 mV | extracted | 1.509 mV | 0.913 mV | 2.115 mV | 1.656 mV |
| startup, first held sample | at most 30 mV | extracted | 1.233 mV | 0.656 mV | 1.790 mV | 1.399 mV |
| gain_error (stretch 0.2 %) | at most 0.5 % | extracted | 0.0226 % | 0.0210 % | 0.0265 % | 0.0208 % |
| inl | at most 0.6 mV | extracted | 0.0081 mV | 0.0082 mV | 0.0146 mV | 0.0149 mV |
| settling | at most 0.5 mV | extracted | 0.0004 mV | 0.0013 mV | 0.0020 mV | 0.0010 mV |
| droop | at most 4 mV | extracted | | | 0.0061 mV | |
| mismatch, 30 samples | at least 28 of 30 | extracted | | 30 of 30 | | |
| pm_load | at least 55 deg | schematic | 77.2 deg | 80.4 deg | 67.8 deg | 80.1 deg |
| pm_bus | at least 45 deg | schematic | 69.3 deg | 77.9 deg | 62.1 deg | 71.4 deg |
| hold_loop_pm | at least 55 deg | schematic | 63.8 deg | 65.8 deg | 61.0 deg | 66.5 deg |
| power | at most 1.0 mW | extracted | 0.789 mW | | | |
| noise (stretch, estimate) | at most 120 uV | schematic | 247 uV (missed) | 222 uV (missed) | 290 uV (missed) | 274 uV (missed) |
| model_agreement, model less extracted gain error | at most 0.1 pp | model and extracted | 0.0006 pp | 0.0006 pp | 0.0004 pp | 0.0004 pp |
| core_gain_error, core alone | at most 0.5 % | extracted | 0.0156 % | 0.0137 % | 0.0188 % | 0.0133 % |
| supply_step (own row), out against an unstepped copy after a 100 mV step of vdd | at most 0.5 mV | extracted | 0.037 mV | 0.031 mV | 0.088 mV | 0.067 mV |
| sequencer_bench, failures | 0 | RTL around the model | 0 | | | |
| sequencer_reset, unknown outputs | 0 | RTL in Icarus | 0 | | | |
| flow_violations | 0 | routed | 0 | | | |
| flow_setup_slack, flow_hold_slack | at least 0 ns | routed, slow and fast Liberty | 17.88 ns, 0.195 ns | | | |

The drawn core passes the kit's DRC with zero errors and matches its schematic in LVS (`signoff/densh_core.toml`, SIGNOFF PASS). The power row counts both supplies and the 10 uA bench current. The routed sequencer adds 24.7 uW at 16 MHz (the flow's power report at the typical library corner), so the channel takes 0.814 mW at tt. The held error of 0.7 to 2.1 mV in the function and startup rows is the pedestal, the az switch's charge and the buffer's offset, which is the same for every input (1.36 mV at tt in the model bench, extracted core). The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. The supply step is a 100 mV fall of vdd (a rise at slow_cold) with a 10 ns edge 250 ns into a hold; the buffer's share of it is 0.021 to 0.026 mV (extracted core, same run). The project's own rows (non-overlap, start-up order, mode changes, the hold amplifier's budgets, the model's per-input held error, the DC-meter routine against the held output, the supply step and the layout rules) are in the datasheet's electrical table. Every row that is not met is listed with its reason in `signoff/pending`, which CI prints. Of the channel's rows only the noise stretch row is missed. The pending list also holds two items where signoff itself falls short (its DRC of wide-line spaces, and the netlist label of the channel rows), the global density of the sequencer's flow, and the drawn output stage and the macro (densh_output and densh_macro, whose limits are locked), which are not built yet.

## The technique

`make technique` runs the same linearity bench at tt on the channel, with its extracted core, and on a schematic copy whose Miller network is replaced by a plain hold of the same 16 capacitor units (4 pF) from x to vss (`compare/densh_plain.spice`). In the run of 2026-12-25 on commit 2aef58a the plain hold loses up to 128 mV to the 1 pF bus parasitic across the input range, while the split Miller hold stays within 1.51 mV, of which all but 0.28 mV is the pedestal that every input shares.

![Held error against input, plain and Miller hold](doc/held_error_tt.png)

## Getting started

The machine needs `signoff`, ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Magic, Yosys, OpenROAD with the stock OpenROAD flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout's Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), GNU make, and Python 3 with NumPy (and matplotlib for the plots). `signoff` is the project's sign-off tool, and only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at tt with the co-simulated sequencer and the extracted core, which prints each held value against its input:

```
make channel
```

Run the tests of the project's own measurements and layout rules:

```
make test
```

`make layout` draws the hold core into `build/layout`, and `make layout-plot` redraws its picture. `make sequencer` runs the sequencer's testbench and reset test, and `make flow` takes the sequencer through the stock OpenROAD flow. `make model-record` runs the model's long linearity record, and `make datasheet-plots RUN=build/signoff/densh` draws the datasheet's plots from a whole sign-off run.

`.ci/run` builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/` with `-j` set to the machine's cores, and prints the pending list. The four planted faults (two in circuits, one in the layout, one in the sequencer) are caught there. On 8 cores the whole run took 1581 s (commit 2aef58a, 2026-12-25).

## Contents

| Path | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file |
| `layout/` | the Magic script that draws the hold core |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `model/` | the real-number model of the channel and its testbench |
| `verify/` | the sequencer's self-checking testbench, its reset test and the activity run of the flow |
| `flow/` | the sequencer's OpenROAD flow script, its settings and its SDC |
| `benches/` | ngspice testbenches, their shared fixtures and the measurement files that they include |
| `compare/` | the plain-hold channel used only by `make technique` |
| `signoff/` | the sign-off configurations (`densh.toml` for the channel, `densh_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | known-answer tests of the measurements, the model comparison, the DC-meter routine, the flow's figures and the layout rule script (inputs in `tests/cases/`), and the planted faults (`tests/faults/`) |
| `tools/` | the DC-meter routine, the model bench, the layout rule script and the plot scripts |
| `doc/` | datasheet, design review, failure notes, crossing runs |

The [datasheet](doc/datasheet.rst) gives ports, timing, modes, the electrical table with every row at every corner, the model, the production test routine, the blocks and the layout. `doc/design_review.rst` keeps the reviews of the plan, of the first channel and of the signed-off channel, `doc/failures.rst` the design failures met on the way, and `doc/crossings.rst` the runs at the crossings of the specification's ranges.

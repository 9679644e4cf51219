# DENSH

DENSH is the sample-and-hold channel of the housekeeping ADC on an IHP SG13G2 power-management chip. It samples divided rail and battery voltages of 0.3 to 1.5 V at 1 MS/s and holds each one for 500 ns at the ADC input. The hold capacitance is split into Csh1 (1 pF) and Csh2 (3 pF) around a cascode inverting amplifier, after Xu and Friedman, "A CMOS Miller Hold Capacitance Sample-and-Hold Circuit to Reduce Charge Sharing Effect and Clock Feedthrough", Sections IV and V. In hold the Miller loop keeps the hold node still while the mux bus takes its share of the charge, so the error from the bus parasitic Cp falls to Cp (Vref - Vin) / (A Csh2), and the injection of the track switch is divided by the amplifier gain A.

The channel is hand-written SPICE on sg13_hv devices and cap_cmim capacitors, with a SystemVerilog sequencer that is co-simulated through Verilator. The hold core (switches, amplifier, capacitor array and bias) is drawn in Magic from the kit's device generators by `layout/densh_core.tcl`, and every channel bench simulates its extraction. The buffer and the test mux stay schematic, with estimated wire loads.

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

![Layout of the hold core, 216 um by 119 um](doc/densh_core_layout.png)

The capacitor array is on the east, with Csh1 in the centre of a 4 x 4 common-centroid block and a ring of dummies. y leaves it in a vss-shielded line straight into the amplifier, with the bias abutting on the west, and the switches with their level shifters lie under the amplifier.

## Results

The figures come from `.ci/run` on a clean clone of commit 6d7285d on 2026-12-25 (`signoff run signoff/densh.toml -j 8` and `signoff run signoff/densh_core.toml -j 8`). Rows marked extracted ran with the extracted hold core in the channel and the buffer, test mux and phase drivers as schematics. Rows marked schematic come from benches that include the blocks directly. signoff's own table calls the mixed channel runs "schematic"; the run decks hold the extracted core. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives), fast_hot (ff, 3.6 V, 125 C, bcs passives) and slow_hot (ss, 3.6 V, 125 C, wcs passives).

| Row | Limit | Netlist | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| function_tt, worst held error | at most 30 mV | extracted | 0.234 mV | | | |
| function, worst held error | at most 30 mV | extracted | 0.234 mV | 0.197 mV | 0.253 mV | 0.220 mV |
| startup, first held sample | at most 30 mV | extracted | 0.157 mV | 0.334 mV | 0.132 mV | 0.167 mV |
| gain_error | at most 0.5 % | extracted | 0.0277 % | 0.0232 % | 0.0337 % | 0.0249 % |
| gain_error_stretch | at most 0.2 % | extracted | 0.0277 % | 0.0232 % | 0.0337 % | 0.0249 % |
| inl | at most 0.6 mV | extracted | 0.0091 mV | 0.0093 mV | 0.0086 mV | 0.0159 mV |
| settling | at most 0.5 mV | extracted | 0.034 mV | 0.009 mV | 0.109 mV | 0.052 mV |
| droop | at most 4 mV | extracted | | | 0.789 mV | |
| mismatch, 30 samples | at least 28 of 30 | extracted | | 30 of 30 | | |
| pm_load | at least 55 deg | schematic | 73.8 deg | 60.8 deg | 69.0 deg | 82.2 deg |
| pm_bus | at least 45 deg | schematic | 66.5 deg | 73.1 deg | 60.8 deg | 70.3 deg |
| hold_loop_pm | at least 55 deg | schematic | 70.8 deg | 71.3 deg | 69.7 deg | 71.7 deg |
| power | at most 1.0 mW | extracted | 0.633 mW | | | |
| noise (stretch, estimate) | at most 120 uV | schematic | 299 uV (missed) | 258 uV (missed) | 335 uV (missed) | 341 uV (missed) |
| core_gain_error, core alone | at most 0.5 % | extracted | 0.0257 % | 0.0201 % | 0.0356 % | 0.0232 % |
| model_agreement | at most 0.1 % | | not built | | | |
| sequencer_bench, sequencer_reset | 0 | | not built | | | |
| flow rows | 0 violations, slack at least 0 | | not built | | | |

The drawn core passes the kit's DRC with zero errors and matches its schematic in LVS (`signoff/densh_core.toml`, SIGNOFF PASS). In the 30 mismatch samples the gain error stays within 0.021 to 0.024 % and the pedestal within -3.9 to 1.9 mV. The project adds nine rows of its own.

| Row | Limit | Netlist | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| nonoverlap at the switch gates | at least 10 ns | extracted | 30.7 ns | 30.5 ns | 30.7 ns | 30.5 ns |
| startup_order, switches in the wrong state | 0 | extracted | 0 | 0 | 0 | 0 |
| amp_gain_window, lowest gain over trip +/- 0.3 V | at least 66 dB | schematic | 68.4 dB | 72.1 dB | 55.5 dB (missed) | 64.1 dB (missed) |
| amp_diode | at most 2.5 kOhm | schematic | | 5.26 kOhm (missed) | | |
| mode_change, held error at ready when observe is asserted | at most 0.5 mV | extracted | 0.093 mV | 0.082 mV | 0.135 mV | 0.076 mV |
| observe_ready, held error at ready in observe mode, test bus at the other end of the range | at most 0.5 mV | extracted | 0.241 mV | 0.375 mV | 0.836 mV (missed) | 1.475 mV (missed) |
| mode_ready, ready in the wrong state after a mode change | 0 | extracted | 0 | 0 | 0 | 0 |
| lu_b, N+ areas farther than 20 um from a substrate tie | 0 | layout | 0 | | | |
| wide_space, spaces beside wide lines under the rule | 0 | layout | 0 | | | |

The settling row at slow_hot was first 0.413 mV on the schematic. The held bus itself was high, because the nmos az switch had almost no gate drive at the amplifier's trip point, 1.1 V under vdd, and y had not settled when az opened. The az switch is now a transmission gate with a half-size dummy on each half, which brought settling at slow_hot to 0.052 mV. The buffer was not changed, so observe_ready still misses at fast_hot and slow_hot (Design failures, Buffer recovery from the test bus).

The power figure counts both supplies and the 10 uA bench current, but not the sequencer, which runs in co-simulation. The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis. It adds the noise left on x - y when az opens in track (158 uV at tt, source, smp, the amplifier as a diode and az), the core's noise at the bus in hold (203 uV) and the buffer's own noise (153 uV). The lu_b and wide_space rows come from the project's own script, `tools/layout_rules.py`, on the core's GDS. Every row that is not met or not built is listed with its reason in `signoff/pending`, which CI prints.

## The technique

`make technique` runs the same linearity bench at tt on the channel, with its extracted core, and on a schematic copy whose Miller network is replaced by a plain hold of the same 16 capacitor units (4 pF) from x to vss (`compare/densh_plain.spice`). In the run of 2026-12-25 on commit 7ee173e the plain hold loses up to 129 mV to the 1 pF bus parasitic across the input range, while the split Miller hold stays within 0.24 mV.

![Held error against input, plain and Miller hold](doc/held_error_tt.png)

## Getting started

The machine needs `signoff`, ngspice 45 with d_cosim and vlnggen, Verilator, Magic, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout's Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), GNU make and Python 3. `signoff` is the project's sign-off tool, and only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at tt with the co-simulated sequencer and the extracted core, which prints each held value against its input:

```
make channel
```

Run the tests of the project's own measurements and layout rules:

```
make test
```

`make layout` draws the hold core into `build/layout`, and `make layout-plot` redraws its picture. `.ci/run` builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/` with `-j` set to the machine's cores, and prints the pending list. On 8 cores the whole run took 565 s (commit 6d7285d, 2026-12-25).

## Contents

| Path | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file |
| `layout/` | the Magic script that draws the hold core |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | ngspice testbenches, their shared fixtures and the measurement files that they include |
| `compare/` | the plain-hold channel used only by `make technique` |
| `signoff/` | the sign-off configurations (`densh.toml` for the channel, `densh_core.toml` for the drawn core), the locked limits and the pending list |
| `tests/` | known-answer tests of the measurements (`tests/cases/`) and of the layout rule script, and the planted faults (`tests/faults/`) |
| `tools/` | the layout rule script and the plot scripts of `make technique` and `make layout-plot` |
| `doc/` | datasheet, design review, failure notes, crossing runs |

The datasheet (`doc/datasheet.rst`) gives ports, timing, blocks and the layout. `doc/design_review.rst` keeps the reviews of the plan and of the first channel, `doc/failures.rst` the design failures met on the way, and `doc/crossings.rst` the runs at the crossings of the specification's ranges.

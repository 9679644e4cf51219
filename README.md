# DENSH

DENSH is the sample-and-hold channel of the housekeeping ADC on an IHP SG13G2 power-management chip. It samples divided rail and battery voltages of 0.3 to 1.5 V at 1 MS/s and holds each one for 500 ns at the ADC input. The hold capacitance is split into Csh1 (1 pF) and Csh2 (3 pF) around a cascode inverting amplifier, after Xu and Friedman, "A CMOS Miller Hold Capacitance Sample-and-Hold Circuit to Reduce Charge Sharing Effect and Clock Feedthrough", Sections IV and V. In hold the Miller loop keeps the hold node still while the mux bus takes its share of the charge, so the error from the bus parasitic Cp falls to Cp (Vref - Vin) / (A Csh2), and the injection of the track switch is divided by the amplifier gain A.

The channel is hand-written SPICE on sg13_hv devices and cap_cmim capacitors, with a SystemVerilog sequencer that is co-simulated through Verilator. It is simulated as schematics with estimated wire loads. The hold core is not drawn yet.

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

## Results

All figures come from the schematic (sg13_hv devices, cap_cmim, cparasitic wire loads), run by `signoff run signoff/densh.toml -j 8` in `.ci/run` on a clean clone of commit eaf79bd on 2026-12-24. The corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 125 C, bcs passives).

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| function_tt, worst held error | at most 30 mV | 0.107 mV | | |
| function, worst held error | at most 30 mV | 0.107 mV | 0.103 mV | 0.108 mV |
| startup, first held sample | at most 30 mV | 0.106 mV | 0.279 mV | 0.060 mV |
| gain_error | at most 0.5 % | 0.0130 % | 0.0112 % | 0.0156 % |
| gain_error_stretch | at most 0.2 % | 0.0130 % | 0.0112 % | 0.0156 % |
| inl | at most 0.6 mV | 0.0087 mV | 0.0085 mV | 0.0077 mV |
| settling | at most 0.5 mV | 0.034 mV | 0.011 mV | 0.081 mV |
| droop | at most 4 mV | | | 0.592 mV |
| mismatch, 30 samples | at least 28 of 30 | | 30 of 30 | |
| pm_load | at least 55 deg | 73.8 deg | 60.8 deg | 69.0 deg |
| pm_bus | at least 45 deg | 66.5 deg | 73.1 deg | 60.8 deg |
| hold_loop_pm | at least 55 deg | 70.5 deg | 71.0 deg | 69.4 deg |
| power | at most 1.0 mW | 0.632 mW | | |
| noise (stretch, estimate) | at most 120 uV | 168.2 uV (missed) | 162.3 uV (missed) | 181.9 uV (missed) |
| model_agreement | at most 0.1 % | not built | | |
| sequencer_bench, sequencer_reset | 0 | not built | | |
| flow rows | 0 violations, slack at least 0 | not built | | |

The project adds seven rows of its own to the configuration.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| nonoverlap at the switch gates | at least 10 ns | 30.9 ns | 30.8 ns | 30.9 ns |
| startup_order, switches in the wrong state | 0 | 0 | 0 | 0 |
| amp_gain_window, lowest gain over trip +/- 0.3 V | at least 66 dB | 68.4 dB | 72.1 dB | 55.5 dB (missed) |
| amp_diode | at most 2.5 kOhm | | 5.26 kOhm (missed) | |
| mode_change, held error at ready when observe is asserted | at most 0.5 mV | 0.040 mV | 0.031 mV | 0.060 mV |
| observe_ready, held error at ready in observe mode, test bus at the other end of the range | at most 0.5 mV | 0.197 mV | 0.424 mV | 0.917 mV (missed) |
| mode_ready, ready in the wrong state after a mode change | 0 | 0 | 0 | 0 |

The power figure counts both supplies and the 10 uA bench current, but not the sequencer, which runs in co-simulation. The noise figure is the buffer's output noise from `.noise` plus kT/C of Csh1, and leaves out the hold amplifier's own noise. The buffer's load is driven class AB and its compensation was cut from 2.9 to 1.9 pF so that out recovers before ready after the test mux closes onto a test bus at the other end of the range. That moved observe_ready from 258.9 mV to 0.197 mV at tt, but it is still missed at fast_hot, and it raised the noise estimate at tt from 138.8 to 168.2 uV; the three attempts are in Design failures, under Buffer recovery from the test bus. Every row that is not met or not built is listed with its reason in `signoff/pending`, which CI prints.

## The technique

`make technique` runs the same linearity bench at tt on the channel and on a copy whose Miller network is replaced by a plain hold of the same 16 capacitor units (4 pF) from x to vss (`compare/densh_plain.spice`). The plain hold loses up to 130 mV to the 1 pF bus parasitic across the input range, while the split Miller hold stays within 0.12 mV.

![Held error against input, plain and Miller hold](doc/held_error_tt.png)

## Getting started

The machine needs `signoff`, ngspice 45 with d_cosim and vlnggen, Verilator, GNU make and Python 3. `signoff` is the project's sign-off tool, and only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the channel at tt with the co-simulated sequencer, which prints each held value against its input:

```
make channel
```

Run the tests of the project's own measurements:

```
make test
```

`.ci/run` builds everything from source, runs the tests, runs `signoff run` on every configuration in `signoff/` with `-j` set to the machine's cores, and prints the pending list. On 8 cores the whole run took 224 s (commit eaf79bd, 2026-12-24).

## Contents

| Path | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | ngspice testbenches, their shared fixtures and the measurement files that they include |
| `compare/` | the plain-hold channel used only by `make technique` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the measurements (`tests/cases/`) and the planted fault (`tests/faults/`) |
| `tools/` | the plot script of `make technique` |
| `doc/` | datasheet, design review, failure notes |

The datasheet (`doc/datasheet.rst`) gives ports, timing and blocks. `doc/design_review.rst` keeps the review of the plan, and `doc/failures.rst` the design failures met on the way.

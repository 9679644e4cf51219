DENSH datasheet
===============

DENSH is the sample-and-hold channel of the housekeeping ADC on an IHP SG13G2 power-management chip. It samples a divided rail or battery voltage of 0.3 to 1.5 V at 1 MS/s and holds it for 500 ns at the ADC input, with a gain error of at most 0.5 % from 2.7 to 3.6 V and from -40 to 125 C, untrimmed.

The hold capacitance is split into Csh1 (4 units, 1 pF) from the hold node x to the input y of a cascode inverting amplifier and Csh2 (12 units, 3 pF) from x to its output z, after Xu and Friedman, "A CMOS Miller Hold Capacitance Sample-and-Hold Circuit to Reduce Charge Sharing Effect and Clock Feedthrough", Sections IV and V. In hold the Miller loop keeps x still while the mux bus takes its share of the charge, so the error from the bus parasitic Cp falls from Cp (Vref - Vin) / (Csh1 + Csh2 + Cp) to about Cp (Vref - Vin) / (A Csh2). The sampling instant is set by the amplifier-input switch az while y sits at the amplifier's trip point, so its injection is the same for every input. A two-stage buffer drives the ADC, and a test mux puts the held output on the chip's test bus, from which a slow DC meter reads gain error, pedestal and droop in production.

.. code-block:: text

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - in
     - channel input, 0.3 to 1.5 V, from the mux
   * - bus
     - inout
     - mux bus between the readout switch and the buffer; the mux parasitic (1 pF) is placed here
   * - vref
     - in
     - bus reset level, 0.9 V
   * - ibias
     - in
     - bias current, 10 uA sunk from vdd
   * - out
     - out
     - held output to the ADC, up to 2 pF
   * - tbus
     - inout
     - chip test bus, 10 pF, reached through the test mux
   * - az, smp, rst, rd, tm
     - in
     - phases on the 1.2 V logic supply, high closes the switch
   * - vdd
     - supply
     - 2.7 to 3.6 V
   * - vddl
     - supply
     - 1.08 to 1.32 V logic supply
   * - vss
     - ground
     -

Timing
------

The sequencer (``rtl/densh_seq.sv``) runs from the 16 MHz bench clock on both edges, so its resolution is 31.25 ns. Times are from the start of a period.

.. list-table::
   :header-rows: 1

   * - Event
     - Normal
     - Observe
     - Test
   * - rd and tm open
     - 0
     - 0
     - 0
   * - rst, smp and az close
     - 31.25 ns
     - 31.25 ns
     - 31.25 ns
   * - az opens (sampling instant)
     - 437.5 ns
     - 437.5 ns
     - 437.5 ns
   * - smp and rst open
     - 468.75 ns
     - 468.75 ns
     - 468.75 ns
   * - rd closes
     - 500 ns
     - 500 ns
     - 500 ns
   * - tm closes
     - never
     - 750 ns
     - 750 ns
   * - ready high
     - 937.5 to 1000 ns
     - 937.5 to 1000 ns
     - last clock of the period
   * - period
     - 1 us
     - 1 us
     - 32.5 us

Modes
-----

In normal mode the channel repeats the 1 us period above, and ready marks the last clock of each hold, in which the ADC may convert.

Observe mode is normal mode with the test mux closed from 250 ns into the hold until the hold ends, so the test bus carries the settled held value and keeps it between windows. The bus floats at the old held value from the start of the period until rst closes, which is why tm is open then. Test mode does the same with a hold of 32 us in a 32.5 us period, so that a slow meter sees the droop. Neither mode changes the sampling.

A request on test or observe is registered at the start of a period, and ready stays low for the first whole period after a mode change or a reset release. If a mode is requested through reset, the first period runs in normal mode and the mode then counts as a change, so ready stays low for two periods. While rst_n is low the switches are in track (smp, rst and az closed, rd and tm open), so the amplifier biases itself through az. Every level shifter opens its switch while vddl is absent, so the supplies may come up in either order.

When the test mux closes onto a test bus that holds a value from the other end of the range, the buffer must recharge 10 pF before ready. At tt and slow_cold out is back within 0.5 mV by the start of ready, but not at fast_hot and slow_hot (own row observe_ready in the electrical table).

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 16 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test, observe
     - in
     - mode requests, taken at the start of a period
   * - az, smp, rst, rd, tm
     - out
     - phases to the channel through the kit's buffer cells on vddl
   * - ready
     - out
     - the held output may be converted

For co-simulation the sequencer is wrapped in ``densh_seq_cosim`` with one input vector {observe, test, rst_n, clk} and one output vector {ready, tm, rd, rst, smp, az}, because vlnggen orders ports by its own rule. In a d_cosim bracket list the most significant bit comes first.

The sequencer is 100 cells of sg13g2_stdcell (18 flip-flops, 1744 um2) in the kit's stock OpenROAD flow (``flow/run.sh``). With a 5 % derate at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) library corners the worst setup slack is 17.88 ns and the worst hold slack 0.195 ns, with no routing, antenna or DRC violation apart from the global density rules that the chip's fill meets. It draws 24.7 uW at 16 MHz at the typical library corner (1.2 V, 25 C), 20.0 uW at the slow and 30.3 uW at the fast one, with the switching of a gate-level run in normal mode. These figures come from the flow bench of the CI run named under Electrical characteristics.

The sequencer's testbench (``verify/densh_seq_tb.sv``, Verilator) drives the model in all three modes, changes mode in every half clock of the 1 us and 32.5 us periods and asserts reset in every half clock. It checks the order and times of every phase against the timing table, the non-overlap, the tm window, ready, and the held output at ready against the input, and finds no failure. The reset test (``verify/densh_seq_reset_tb.sv``, Icarus) starts every input unknown and finds no unknown output after reset.

Electrical characteristics
--------------------------

The corners are those of the specification's ranges. slow_hot is where settling is slowest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vddl
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 2.7 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 1.32 V
     - 125 C
     - bcs
   * - slow_hot
     - ss
     - 3.6 V
     - 1.08 V
     - 125 C
     - wcs

Every figure below comes from ``.ci/run`` on a clean clone of commit fd323fa on 2026-12-25 (``signoff run`` of ``signoff/densh.toml`` and ``signoff/densh_core.toml``, 8 cores). Extracted means the channel with the extraction of the drawn hold core (capacitance only) and the buffer, test mux and phase drivers as schematics with estimated wire loads. Schematic means a bench that includes the blocks directly. Every row is untrimmed. The specification's rows come first, then the core's own row and the project's own rows.

.. list-table::
   :header-rows: 1
   :widths: 30 17 12 10 10 10 10

   * - Figure
     - Limit
     - Netlist
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - worst held error, inputs 0.3, 0.9, 1.5 V, with the sequencer (function)
     - at most 30 mV
     - extracted
     - 0.234 mV
     - 0.197 mV
     - 0.253 mV
     - 0.220 mV
   * - first held sample after supply ramp and reset release (startup)
     - at most 30 mV
     - extracted
     - 0.157 mV
     - 0.334 mV
     - 0.132 mV
     - 0.167 mV
   * - gain error, fitted slope of held output against input (gain_error)
     - at most 0.5 % (stretch 0.2 %)
     - extracted
     - 0.0277 %
     - 0.0232 %
     - 0.0337 %
     - 0.0249 %
   * - deviation from the fitted line (inl)
     - at most 0.6 mV
     - extracted
     - 0.0091 mV
     - 0.0093 mV
     - 0.0086 mV
     - 0.0159 mV
   * - output error at the end of the hold after a 1.2 V step (settling)
     - at most 0.5 mV
     - extracted
     - 0.034 mV
     - 0.009 mV
     - 0.109 mV
     - 0.052 mV
   * - change of the output over a 32 us hold (droop)
     - at most 4 mV at fast_hot
     - extracted
     -
     -
     - 0.789 mV
     -
   * - buffer phase margin into 2 pF (pm_load)
     - at least 55 deg
     - schematic
     - 73.8 deg
     - 60.8 deg
     - 69.0 deg
     - 82.2 deg
   * - buffer phase margin onto the test bus (pm_bus)
     - at least 45 deg
     - schematic
     - 66.5 deg
     - 73.1 deg
     - 60.8 deg
     - 70.3 deg
   * - Miller loop phase margin, worse of rd closed and rd open (hold_loop_pm)
     - at least 55 deg
     - schematic
     - 70.8 deg
     - 71.3 deg
     - 69.7 deg
     - 71.7 deg
   * - power from vdd and vddl with the bench current (power)
     - at most 1.0 mW at tt
     - extracted
     - 0.633 mW
     -
     -
     -
   * - held-output noise, estimate from .noise and kT/C (noise)
     - stretch: at most 120 uV
     - schematic
     - 299 uV (missed)
     - 258 uV (missed)
     - 335 uV (missed)
     - 341 uV (missed)
   * - model gain error less extracted channel gain error (model_agreement)
     - at most 0.1 percentage point
     - model and extracted
     - 0.0017 pp
     - 0.0007 pp
     - 0.0065 pp
     - 0.0029 pp
   * - gain error of the drawn core alone, held bus (core_gain_error)
     - at most 0.5 %
     - extracted
     - 0.0257 %
     - 0.0201 %
     - 0.0356 %
     - 0.0232 %
   * - least gap between phases at the switch gates (nonoverlap)
     - at least 10 ns
     - extracted
     - 30.7 ns
     - 30.5 ns
     - 30.7 ns
     - 30.5 ns
   * - switch halves in the wrong state without vddl or in reset (startup_order)
     - 0
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - held error at ready when observe is asserted while ready is high (mode_change)
     - at most 0.5 mV
     - extracted
     - 0.093 mV
     - 0.082 mV
     - 0.135 mV
     - 0.076 mV
   * - held error at ready in observe mode, test bus at the other end (observe_ready)
     - at most 0.5 mV
     - extracted
     - 0.240 mV
     - 0.377 mV
     - 0.836 mV (missed)
     - 1.476 mV (missed)
   * - ready in the wrong state after a mode change (mode_ready)
     - 0
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - hold amplifier, lowest gain over trip +/- 0.3 V (amp_gain_window)
     - at least 66 dB
     - schematic
     - 68.4 dB
     - 72.1 dB
     - 55.5 dB (missed)
     - 64.1 dB (missed)
   * - hold amplifier as a diode in track (amp_diode)
     - at most 2.5 kOhm at slow_cold
     - schematic
     -
     - 5.26 kOhm (missed)
     -
     -
   * - largest per-input difference of held error, model less extracted, offset at 0.9 V removed (model_held_error)
     - at most 55 uV
     - model and extracted
     - 24.0 uV
     - 18.9 uV
     - 42.6 uV
     - 33.2 uV
   * - droop from the DC-meter routine less droop of the held output (dcmeter_droop)
     - at most 0.1 mV at fast_hot
     - extracted
     -
     -
     - 0.069 mV
     -
   * - gain error from the DC-meter routine less that of the held output (dcmeter_gain_error)
     - at most 0.05 percentage point at fast_hot
     - extracted
     -
     -
     - 0.0023 pp
     -

At slow_cold and 2.7 V every one of the 30 fixed-seed mismatch samples keeps its gain error within 0.5 % and its pedestal within 20 mV, where 28 are needed (extracted). The gain error spans 0.017 to 0.024 % and the pedestal -3.9 to 1.9 mV.

The power figure counts vdd, vddl and the 10 uA bench current. The sequencer draws another 24.7 uW from the logic supply (flow's power report below), so the channel takes 0.658 mW at tt. The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. At tt it adds the noise left on x - y when az opens (158 uV), the core's noise at the bus in hold (203 uV) and the buffer's own noise (153 uV). The drawn core has zero DRC errors and matches its schematic in LVS, and the project's own rule script finds no N+ area farther than 20 um from a substrate tie (lu_b) and no wide-line space under the rule (wide_space).

Rows not met are listed in ``signoff/pending``: the noise stretch row, the hold amplifier's gain window at fast_hot and slow_hot and its diode resistance at slow_cold (block budgets whose rows are met), and observe_ready at fast_hot and slow_hot.

Typical characteristics
-----------------------

The held error of the channel against its input at tt, beside a plain hold of the same 16 capacitor units (4 pF) from x to vss (``make technique``). The plain hold loses up to 129 mV to the 1 pF bus parasitic, and the split Miller hold stays within 0.24 mV.

.. image:: held_error_tt.png
   :width: 500

The output through the period after a 0.3 to 1.5 V input step, and its distance from the settled value of the same input at the end of the hold, at the four corners (settling bench, extracted core). During track out follows the bus, which is reset to vref.

.. image:: settling.png
   :width: 600

The buffer's loop gain and phase into 2 pF at slow_cold, where its margin is lowest, at inputs of 0.3, 0.9 and 1.5 V (buffer_ac bench, schematic).

.. image:: buffer_loop.png
   :width: 500

Gain error and pedestal of the 30 fixed-seed mismatch samples at slow_cold (mismatch bench, extracted core).

.. image:: mismatch.png
   :width: 420

``make datasheet-plots`` draws the settling, buffer loop and mismatch plots from the run folders of the same CI run.

Model
-----

``model/densh_model.sv`` is a real-number SystemVerilog model of the channel. At each switch edge it keeps the charge of the isolated nodes, and in hold it solves the charge balance of y and of x with the bus:

.. code-block:: text

   Cinput y + Csh1 (y - x) = qy
   Csh1 (x - y) + Csh2 (x - z) + Cbus x = qx + Cbus vref,   z = -A y

with y and z taken from the amplifier's trip point. For a sample of vin this gives

.. code-block:: text

   x = vin + ((Csh1 + Cinput) (dQx + Cbus (vref - vin)) - A Csh2 dQy) / D
   D = A Csh1 Csh2 + (Csh1 + Cinput) (Csh1 + Csh2 + Cbus) - Csh1^2

which is equation 8 of the paper. Note that the printed equation gives the Cp term the opposite sign and D no -Csh1^2 term. The droop is a leakage current into y from the moment az opens, and out is the bus through the buffer's gain and offset.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - Gain
     - amplifier gain A over the swing of z in hold
     - extracted core in hold, charge steps into the bus
   * - Csh1, Csh2
     - hold capacitors
     - charge balance at x, same run
   * - Cinput
     - capacitance at y, including the y-z coupling multiplied by 1 + A
     - charge balance at y, same run
   * - ChargeX, ChargeY
     - charge left on x when smp opens and on y when az opens
     - held state of a sample at vref, same run
   * - Leakage
     - current into y in hold
     - drift of the held state, same run
   * - Cbus
     - bus capacitance with rd open, the 1 pF mux parasitic included
     - extracted core, ramp on the bus
   * - BufferGain, BufferOffset
     - buffer's DC line over 0.3 to 1.5 V
     - schematic buffer, DC sweep

The model bench (``tools/model_bench.py``) runs these simulations at each corner, then runs the model and its own linearity sweep of the extracted channel at the seven inputs of the linearity bench, and compares them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
   * - Gain
     - extracted
     - 3807
     - 4310
     - 2590
     - 3351
   * - Csh1, Csh2
     - extracted
     - 1.013, 3.040 pF
     - 1.113, 3.339 pF
     - 0.914, 2.742 pF
     - 1.114, 3.341 pF
   * - Cinput
     - extracted
     - 1.81 pF
     - 1.96 pF
     - 1.26 pF
     - 1.59 pF
   * - Cbus
     - extracted
     - 1.0515 pF
     - 1.0531 pF
     - 1.0502 pF
     - 1.0530 pF
   * - ChargeX, ChargeY
     - extracted
     - 12.0, -0.054 fC
     - 1.05, -0.047 fC
     - 42.8, -0.044 fC
     - 47.9, -0.050 fC
   * - Leakage
     - extracted
     - below resolution
     - below resolution
     - 5.4 pA
     - 4.9 pA
   * - BufferGain
     - schematic
     - 0.999959
     - 0.999963
     - 0.999950
     - 0.999950
   * - BufferOffset
     - schematic
     - 35 uV
     - 36 uV
     - 39 uV
     - 44 uV
   * - gain error, slope - 1
     - model
     - -0.0294 %
     - -0.0239 %
     - -0.0401 %
     - -0.0278 %
   * - gain error, slope - 1
     - extracted
     - -0.0277 %
     - -0.0232 %
     - -0.0336 %
     - -0.0249 %
   * - difference (model_agreement, at most 0.1)
     - model and extracted
     - 0.0017 pp
     - 0.0007 pp
     - 0.0065 pp
     - 0.0029 pp
   * - largest per-input difference of held error (model_held_error, at most 55 uV)
     - model and extracted
     - 24.0 uV
     - 18.9 uV
     - 42.6 uV
     - 33.2 uV
   * - pedestal, model less extracted
     - model and extracted
     - -9.4 uV
     - -4.9 uV
     - -8.0 uV
     - -10.9 uV

The figures come from the model bench of the same CI run. The largest per-input difference falls at 1.5 V at every corner. Most of it is at out, not on the bus, because the model's buffer is its DC line while the real buffer still carries up to 26 uV of its recovery at the end of the hold. At fast_hot the amplifier also loses gain as z rises above the trip point for inputs above 1.1 V. A model with A halved or doubled, or with the Cp term of the wrong sign, differs from the extracted channel by 71 uV or more at every corner, so the own row model_held_error fails it where model_agreement would not. The leakage into y is measured with the input at vref. The droop bench moves the input during the hold and reads 0.79 mV at fast_hot, more than 5.4 pA gives over 32 us, so part of the droop depends on the input and the model does not carry it.

The y-z coupling of the drawn core (0.42 fF) acts at y as (1 + A) times itself, so the effective Cinput is 1.3 to 2.0 pF rather than the amplifier's own gate capacitance. This more than doubles the Cp term, and the model and the extracted core agree on it.

``make model-record`` runs the model at 61 inputs over 0.3 to 1.5 V with the tt parameters, and the mux parasitic from 0 to 2 pF (the bus keeps its own 51.5 fF). The gain error is -0.0053 % at 0 pF, -0.0294 % at 1 pF and -0.0533 % at 2 pF, about -0.024 % a picofarad, and the held error at the ends of the range is 231 uV and -121 uV at 1 pF (run of commit 7c7ff1c). The model is linear, so it shows no INL.

.. image:: model_linearity.png
   :width: 500

Production test
---------------

A tester reads the channel with a slow DC meter on the test bus. ``tools/dcmeter.py`` turns the meter's averages in observe and test mode into held value, droop rate, gain error, pedestal and droop over 32 us. With a linear droop at rate r from the held value V0, the average over whole periods is V0 - r t_eff, where t_eff follows from the window times (0.469 us in observe mode and 16.49 us in test mode), so the two averages at one input give V0 and r. Readings at two inputs or more give the line, its slope and its pedestal.

The meter loads the floating test bus. The routine takes the meter's input resistance and the bus capacitance, corrects for the decay while the bus floats, and refuses a meter under 10 GOhm.

.. code-block:: text

   python3 tools/dcmeter.py readings.txt

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``meter_ohm R``
     - meter input resistance, at least 10 GOhm
   * - ``bus_farad C``
     - test bus capacitance
   * - ``timing MODE PERIOD HOLD WINDOW``
     - for observe and test mode, the period and the times at which rd and tm close
   * - ``reading MODE INPUT AVERAGE``
     - meter average over whole periods, in V

A missing, doubled or garbled line, or a mode missing at one input, stops the routine with an error. It prints gain_error_pct, slope_error_pct (signed), pedestal_mv, droop_mv (the largest over the inputs) and droop_signed_mv (positive when the output falls).

The dcmeter bench runs the channel with the extracted core at fast_hot, where droop is largest, in observe and then test mode at 0.3 and 1.5 V, with a 10 GOhm meter on the test bus. It averages the test bus over one whole period after a period of the same input, as the meter would, and compares the routine's figures with those of the held output of the same run (own rows dcmeter_droop and dcmeter_gain_error).

.. list-table::
   :header-rows: 1

   * - Figure at fast_hot
     - Routine
     - Held output
     - Difference
   * - gain error, slope - 1
     - -0.0338 %
     - -0.0361 %
     - 0.0023 pp (at most 0.05)
   * - pedestal
     - 0.060 mV
     - 0.063 mV
     - 0.003 mV
   * - droop over 32 us, worse input
     - 0.310 mV
     - 0.241 mV
     - 0.069 mV (at most 0.1)

The figures come from the same CI run as the electrical table.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
   * - level shifter
     - ``spice/densh_lvlshift.spice``
     - thin-oxide input inverter on vddl, cross-coupled hv latch, buffered complementary outputs, weak pull that opens the switch without vddl
   * - switches
     - ``spice/densh_switches.spice``
     - smp, rd and az transmission gates, rst nmos, a half-size dummy on each half of az, four level shifters
   * - hold amplifier
     - ``spice/densh_amp.spice``
     - pmos gain device at vdd, pmos and nmos cascodes, nmos input above a 50 uA tail
   * - hold capacitors
     - ``spice/densh_caparray.spice``
     - 16 cap_cmim units of 12.9 um (about 250 fF) in a ring of 20 dummies
   * - bias
     - ``spice/densh_bias.spice``
     - wide-swing cascode lines vbn, vbnc, vbp and vbpc from the 10 uA bench current
   * - buffer
     - ``spice/densh_buffer.spice``
     - two-stage Miller amplifier with a pmos input pair, 1.9 pF compensation and an rppd nulling resistor, used at unity gain; its pmos load is driven class AB through a quasi-floating gate (2 pF from the first stage, 220 kOhm to vbp)
   * - test mux
     - ``spice/densh_testmux.spice``
     - transmission gate from out to tbus with its own level shifter
   * - hold core
     - ``spice/densh_core.spice``
     - switches, amplifier, capacitors and bias; drawn by ``layout/densh_core.tcl``, and simulated from its extraction
   * - channel
     - ``spice/densh.spice``
     - core, buffer, test mux and wire loads

The bias lines reproduce 10 uA in a unit device: vbn on an nmos of W/L = 4u/2u, vbnc on its cascode of 4u/1u, vbp on a pmos of 12u/2u and vbpc on its cascode of 12u/1u. The core's wiring comes from its extraction (capacitance only). The channel's own wires from the core to the buffer and the pads are the kit's cparasitic, estimated.

Layout
------

The hold core is drawn by ``layout/densh_core.tcl`` in Magic from the kit's device generators, and ``make layout`` writes it to ``build/layout``. It measures 216 um by 119 um.

.. image:: densh_core_layout.png
   :width: 600

The 6 x 6 array of cap_cmim units sits on the east at a pitch of 17.42 um. The four Csh1 units form the centre 2 x 2, the twelve Csh2 units surround them, and a ring of twenty dummies with both plates on vss closes the array. x joins every top plate through TopMetal1 bridges of the same size on every inner unit, and z joins the Csh2 bottom plates in a closed Metal5 loop. The Metal5 bridges lie under TopMetal1 bridges of the same size, so the wiring from x keeps the 1:3 ratio of the units. y leaves the centre on Metal3 in a vss tube (Metal2 below, Metal3 guards, Metal4 above) and runs straight into the amplifier, which sits west of the array with the bias abutting it. The amplifier's tail and the bias reference are side by side in one row. z crosses over y once on Metal5, above a vss patch on Metal4. The switches and their level shifters form a row under the amplifier, and the az transmission gate sits beside its dummies. Every block carries its own substrate ties and n-well ties.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - vin, bus, vref, az, smp, rst, rd, vdd, vddl, vss
     - south
     - Metal3
   * - ibias
     - west
     - Metal3
   * - vbn, vbp, vbpc
     - north
     - Metal4

Budgets missed
--------------

The block budgets of the plan that the first cut does not meet are listed here. The rows that they serve are met, as the README shows.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - First cut
     - Source
   * - hold amplifier gain over trip +/- 0.3 V
     - 66 dB at every corner
     - 68.4 dB (tt), 72.1 dB (slow_cold), 55.5 dB (fast_hot), 64.1 dB (slow_hot)
     - amp_dc bench, schematic, ``signoff sim`` at each corner
   * - amplifier input capacitance
     - 30 fF
     - 1.3 to 2.0 pF at y, from 0.42 fF of y-z coupling in the drawn core times 1 + A (the amplifier's own gate capacitance is within budget); the gain error rows are met with it
     - model bench, extracted core, every corner
   * - hold amplifier as a diode
     - 2.5 kOhm at slow_cold
     - 5.3 kOhm
     - amp_dc bench, schematic
   * - buffer noise
     - 60 uV
     - 153 uV at tt (1 kHz to 10 GHz), after the compensation was cut to 1.9 pF so that out recovers from the test bus before ready
     - noise bench, schematic, ``signoff sim signoff/densh.toml noise --corner tt``
   * - noise of the hold amplifier, its switches and bias lines
     - 50 uV
     - 158 uV sampled on x - y in track (with the source, smp and az) and 203 uV at the bus in hold, at tt
     - noise bench, schematic, ``signoff sim signoff/densh.toml noise --corner tt``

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

When the test mux closes onto a test bus that holds a value from the other end of the range, the buffer must recharge 10 pF before ready. At every corner out is back within 0.28 mV of a normal-mode hold of the same input at the start and end of ready (own row observe_ready in the electrical table).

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

Every figure below comes from ``.ci/run`` on a clean clone of commit 2aef58a on 2026-12-25 (``signoff run`` of ``signoff/densh.toml`` and ``signoff/densh_core.toml``, 8 cores). Extracted means the channel with the extraction of the drawn hold core (capacitance only) and the buffer, test mux and phase drivers as schematics with estimated wire loads. Schematic means a bench that includes the blocks directly. Every row is untrimmed. The specification's rows come first, then the core's own row and the project's own rows.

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
     - 1.509 mV
     - 0.913 mV
     - 2.115 mV
     - 1.656 mV
   * - first held sample after supply ramp and reset release (startup)
     - at most 30 mV
     - extracted
     - 1.233 mV
     - 0.656 mV
     - 1.790 mV
     - 1.399 mV
   * - gain error, fitted slope of held output against input (gain_error)
     - at most 0.5 % (stretch 0.2 %)
     - extracted
     - 0.0226 %
     - 0.0210 %
     - 0.0265 %
     - 0.0208 %
   * - deviation from the fitted line (inl)
     - at most 0.6 mV
     - extracted
     - 0.0081 mV
     - 0.0082 mV
     - 0.0146 mV
     - 0.0149 mV
   * - output error at the end of the hold after a 1.2 V step (settling)
     - at most 0.5 mV
     - extracted
     - 0.0004 mV
     - 0.0013 mV
     - 0.0020 mV
     - 0.0010 mV
   * - change of the output over a 32 us hold (droop)
     - at most 4 mV at fast_hot
     - extracted
     -
     -
     - 0.0061 mV
     -
   * - buffer phase margin into 2 pF (pm_load)
     - at least 55 deg
     - schematic
     - 77.2 deg
     - 80.4 deg
     - 67.8 deg
     - 80.1 deg
   * - buffer phase margin onto the test bus (pm_bus)
     - at least 45 deg
     - schematic
     - 69.3 deg
     - 77.9 deg
     - 62.1 deg
     - 71.4 deg
   * - Miller loop phase margin, worse of rd closed and rd open (hold_loop_pm)
     - at least 55 deg
     - schematic
     - 63.8 deg
     - 65.8 deg
     - 61.0 deg
     - 66.5 deg
   * - power from vdd and vddl with the bench current (power)
     - at most 1.0 mW at tt
     - extracted
     - 0.789 mW
     -
     -
     -
   * - held-output noise, estimate from .noise and kT/C (noise)
     - stretch: at most 120 uV
     - schematic
     - 247 uV (missed)
     - 222 uV (missed)
     - 290 uV (missed)
     - 274 uV (missed)
   * - model gain error less extracted channel gain error (model_agreement)
     - at most 0.1 percentage point
     - model and extracted
     - 0.0006 pp
     - 0.0006 pp
     - 0.0004 pp
     - 0.0004 pp
   * - gain error of the drawn core alone, held bus (core_gain_error)
     - at most 0.5 %
     - extracted
     - 0.0156 %
     - 0.0137 %
     - 0.0188 %
     - 0.0133 %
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
   * - out at ready less out of a normal-mode hold, observe asserted while ready is high (mode_change)
     - at most 0.5 mV
     - extracted
     - 0.000 mV
     - 0.000 mV
     - 0.001 mV
     - 0.000 mV
   * - the same, against the sampled input (printed beside it, no limit)
     - 
     - extracted
     - 1.232 mV
     - 0.655 mV
     - 1.789 mV
     - 1.398 mV
   * - out at ready less out of a normal-mode hold, observe mode with the test bus at the other end (observe_ready)
     - at most 0.5 mV
     - extracted
     - 0.016 mV
     - 0.277 mV
     - 0.101 mV
     - 0.279 mV
   * - the same, against the sampled input (printed beside it, no limit)
     - 
     - extracted
     - 1.510 mV
     - 0.932 mV
     - 2.125 mV
     - 1.744 mV
   * - ready in the wrong state after a mode change (mode_ready)
     - 0
     - extracted
     - 0
     - 0
     - 0
     - 0
   * - out at the end of ready less out of an unstepped copy, vdd stepped by 100 mV in the hold (supply_step)
     - at most 0.5 mV
     - extracted
     - 0.037 mV
     - 0.031 mV
     - 0.088 mV
     - 0.067 mV
   * - the buffer's share of the supply step (step_buffer_mv, printed beside it)
     - 0.25 mV in the plan
     - extracted
     - 0.021 mV
     - 0.022 mV
     - 0.026 mV
     - 0.024 mV
   * - hold amplifier, lowest gain over trip +/- 0.3 V (amp_gain_window)
     - at least 66 dB
     - schematic
     - 74.7 dB
     - 73.9 dB
     - 74.7 dB
     - 74.5 dB
   * - hold amplifier, lowest gain over trip +/- 0.5 V (amp_gain_wide)
     - at least 60 dB
     - schematic
     - 69.8 dB
     - 70.4 dB
     - 64.2 dB
     - 63.1 dB
   * - hold amplifier as a diode in track (amp_diode)
     - at most 2.5 kOhm at slow_cold
     - schematic
     -
     - 1.95 kOhm
     -
     -
   * - hold amplifier supply current, fold and bias branches included (amp_current)
     - at most 100 uA
     - schematic
     - 88.9 uA
     - 88.1 uA
     - 88.6 uA
     - 88.0 uA
   * - hold amplifier trip point against its supply (amp_trip_supply)
     - at most 1.5 mV/V
     - schematic
     - 0.21 mV/V
     - 0.12 mV/V
     - 0.65 mV/V
     - 0.46 mV/V
   * - largest per-input difference of held error, model less extracted, offset at 0.9 V removed (model_held_error)
     - at most 55 uV
     - model and extracted
     - 12.7 uV
     - 13.7 uV
     - 19.9 uV
     - 19.9 uV
   * - droop from the DC-meter routine less droop of the held output (dcmeter_droop)
     - at most 0.1 mV at fast_hot
     - extracted
     -
     -
     - 0.015 mV
     -
   * - gain error from the DC-meter routine less that of the held output (dcmeter_gain_error)
     - at most 0.05 percentage point at fast_hot
     - extracted
     -
     -
     - 0.00003 pp
     -

At slow_cold and 2.7 V every one of the 30 fixed-seed mismatch samples keeps its gain error within 0.5 % and its pedestal within 20 mV, where 28 are needed (extracted). The gain error spans 0.0195 to 0.0229 % and the pedestal -2.69 to 3.23 mV.

The power figure counts vdd, vddl and the 10 uA bench current. The sequencer draws another 24.7 uW from the logic supply (flow's power report below), so the channel takes 0.814 mW at tt. The held error in the function and startup rows is mostly the pedestal, the charge that az leaves and the buffer's offset, which is the same for every input (1.36 mV at tt in the model bench). The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. At tt it adds the noise left on x - y when az opens (133 uV) to the noise at out in hold (209 uV), which holds the core's share through the buffer (121 uV) and the buffer's own (170 uV). The kit's poly resistors make the noise of an ideal resistor: an rppd (the buffer's nulling resistor) and an rhigh resistor into 1 pF each integrate to 0.9995 and 0.9997 of kT/C. The drawn core has zero DRC errors and matches its schematic in LVS, and the project's own rule script finds no N+ area farther than 20 um from a substrate tie (lu_b) and no wide-line space under the rule (wide_space).

The supply step is a fall of 100 mV (a rise at slow_cold) with a 10 ns edge 250 ns into a hold, at held inputs of 1.5 and 0.3 V, with an unstepped copy of the channel beside it (supply_step bench, extracted core). The held bus moves by 0.008 to 0.062 mV, x - y by at most 0.005 mV, and y by 0.013 to 0.066 mV with the amplifier's trip point.

The only row not met is the noise stretch row. ``signoff/pending`` lists it beside the drawn output stage and macro, which are not built yet, and the items that signoff cannot judge.

Typical characteristics
-----------------------

The held error of the channel against its input at tt, beside a plain hold of the same 16 capacitor units (4 pF) from x to vss (``make technique``). The plain hold loses up to 128 mV to the 1 pF bus parasitic, and the split Miller hold stays within 1.51 mV, of which all but 0.28 mV is the pedestal that every input shares (run of commit 2aef58a).

.. image:: held_error_tt.png
   :width: 500

The output through the period after a 0.3 to 1.5 V input step, and its distance from the settled value of the same input at the end of the hold, at the four corners (settling bench, extracted core). During track out follows the bus, which is reset to vref.

.. image:: settling.png
   :width: 600

The buffer's loop gain and phase into 2 pF at fast_hot, where its margin is lowest, at inputs of 0.3, 0.9 and 1.5 V (buffer_ac bench, schematic).

.. image:: buffer_loop.png
   :width: 500

Gain error and pedestal of the 30 fixed-seed mismatch samples at slow_cold (mismatch bench, extracted core).

.. image:: mismatch.png
   :width: 420

``make datasheet-plots RUN=build/signoff/densh`` draws the settling, buffer loop and mismatch plots from the run folders of a whole sign-off run; these come from the CI run of the electrical table.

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
     - 7037
     - 6475
     - 7277
     - 7320
   * - Csh1, Csh2
     - extracted
     - 1.013, 3.040 pF
     - 1.113, 3.339 pF
     - 0.914, 2.742 pF
     - 1.114, 3.341 pF
   * - Cinput
     - extracted
     - 2.37 pF
     - 2.19 pF
     - 2.45 pF
     - 2.47 pF
   * - Cbus
     - extracted
     - 1.0520 pF
     - 1.0536 pF
     - 1.0506 pF
     - 1.0534 pF
   * - ChargeX, ChargeY
     - extracted
     - -53.0, -1.00 fC
     - -30.5, -0.63 fC
     - -6.5, -1.23 fC
     - -2.7, -1.08 fC
   * - Leakage
     - extracted
     - -0.05 pA
     - -0.28 pA
     - 0.71 pA
     - 0.37 pA
   * - BufferGain
     - schematic
     - 0.999933
     - 0.999929
     - 0.999925
     - 0.999926
   * - BufferOffset
     - schematic
     - 451 uV
     - 280 uV
     - 669 uV
     - 612 uV
   * - gain error, slope - 1
     - model
     - -0.0232 %
     - -0.0215 %
     - -0.0269 %
     - -0.0212 %
   * - gain error, slope - 1
     - extracted
     - -0.0226 %
     - -0.0210 %
     - -0.0265 %
     - -0.0209 %
   * - difference (model_agreement, at most 0.1)
     - model and extracted
     - 0.0006 pp
     - 0.0006 pp
     - 0.0004 pp
     - 0.0004 pp
   * - largest per-input difference of held error (model_held_error, at most 55 uV)
     - model and extracted
     - 12.7 uV
     - 13.7 uV
     - 19.9 uV
     - 19.9 uV
   * - pedestal, model less extracted
     - model and extracted
     - -0.8 uV
     - -0.4 uV
     - -1.3 uV
     - -0.7 uV

The figures come from the model bench of the same CI run. The largest per-input difference falls at 1.5 V at tt and slow_cold and at 0.3 V at the hot corners. Most of it is at out, not on the bus (where the largest signed difference is 3.6 to 4.9 uV), so it comes from the buffer, whose model is its DC line. A model with A halved or doubled, or with the Cp term of the wrong sign, differs from the extracted channel by 71 uV or more at every corner, so the own row model_held_error fails it where model_agreement would not. The leakage into y is measured with the input at vref; the single nmos az switch leaves y no pmos junction, and the droop bench reads 0.0061 mV over 32 us at fast_hot.

The y-z coupling of the drawn core (about 0.34 fF) acts at y as (1 + A) times itself, so the effective Cinput is 2.2 to 2.5 pF rather than the amplifier's own gate capacitance (14 to 15 fF). This more than doubles the Cp term, and the model and the extracted core agree on it.

``make model-record`` runs the model at 61 inputs over 0.3 to 1.5 V with the tt parameters, and the mux parasitic from 0 to 2 pF (the bus keeps its own 52.0 fF). The gain error is -0.0076 % at 0 pF, -0.0232 % at 1 pF and -0.0388 % at 2 pF, about -0.0156 % a picofarad, and the held error at the ends of the range is 1502 uV and 1224 uV at 1 pF, the pedestal included (run of commit 2aef58a). The model is linear, so it shows no INL.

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
     - -0.0272 %
     - -0.0272 %
     - 0.00003 pp (at most 0.05)
   * - pedestal
     - 1.944 mV
     - 1.952 mV
     - 0.008 mV
   * - droop over 32 us, worse input
     - 0.019 mV
     - 0.004 mV
     - 0.015 mV (at most 0.1)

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
     - smp and rd transmission gates, rst nmos, az as one small nmos (0.5u/0.45u) with no dummy, four level shifters
   * - hold amplifier
     - ``spice/densh_amp.spice``
     - current-mirror cascode amplifier: pmos pair (y and vref) on a cascoded 30 uA tail, each side into an nmos diode, the vref side mirrored three times to z and the y side through a 1 to 6 pmos turn-around, nmos cascodes on a replica gate line, 4 pF cap_cmim on z, about 88 uA in all
   * - hold capacitors
     - ``spice/densh_caparray.spice``
     - 16 cap_cmim units of 12.9 um (about 250 fF) in a ring of 20 dummies
   * - bias
     - ``spice/densh_bias.spice``
     - wide-swing cascode lines vbn, vbnc, vbp and vbpc from the 10 uA bench current
   * - buffer
     - ``spice/densh_buffer.spice``
     - two-stage Miller amplifier with a pmos input pair, 1.6 pF compensation and a 4.2 kOhm rppd nulling resistor, used at unity gain; class-AB output: the pmos load mirrors ten times a diode at pg, and a translinear pair between pg and the first stage's output, held by two reference stacks, sets the quiescent current at every instant with no stored gate charge; about 115 uA in all
   * - test mux
     - ``spice/densh_testmux.spice``
     - transmission gate from out to tbus with its own level shifter
   * - hold core
     - ``spice/densh_core.spice``
     - switches, amplifier, capacitors and bias; drawn by ``layout/densh_core.tcl``, and simulated from its extraction
   * - channel
     - ``spice/densh.spice``
     - core, buffer, test mux and wire loads

The bias lines reproduce 10 uA in a unit device: vbn on an nmos of W/L = 4u/2u, vbnc on its cascode of 4u/1u, vbp on a pmos of 12u/2u and vbpc on its cascode of 12u/1u. The hold amplifier takes vbp and vbpc only and draws its own nmos sink and cascode-gate lines inside, so its trip point rests on vref and not on a bias line. The core's wiring comes from its extraction (capacitance only). The channel's own wires from the core to the buffer and the pads are the kit's cparasitic, estimated.

Layout
------

The hold core is drawn by ``layout/densh_core.tcl`` in Magic from the kit's device generators, and ``make layout`` writes it to ``build/layout``. It measures 223.9 um by 118.6 um (26555 um2, from the densh_core run of the same CI run).

.. image:: densh_core_layout.png
   :width: 600

The 6 x 6 array of cap_cmim units sits on the east at a pitch of 17.42 um. The four Csh1 units form the centre 2 x 2, the twelve Csh2 units surround them, and a ring of twenty dummies with both plates on vss closes the array. x joins every top plate through TopMetal1 bridges of the same size on every inner unit, and z joins the Csh2 bottom plates in a closed Metal5 loop. The Metal5 bridges lie under TopMetal1 bridges of the same size, so the wiring from x keeps the 1:3 ratio of the units. y leaves the centre on Metal3 in a vss tube (Metal2 below, Metal3 guards, Metal4 above) and runs straight into the amplifier's input pair, which sits in its own n-well at the east end of the amplifier's pmos row, y on the outer and vref on the inner devices. The nmos cascodes and mirrors lie above that row, and the 4 pF load on z covers the west of the amplifier's cell. The bias sits west of the amplifier, and vref reaches the pair on Metal5 over the x line. z crosses over y once on Metal5, above a vss patch on Metal4. The switches and their level shifters form a row under the amplifier; az is one nmos in that row, with no n-well and no dummy near y. Every block carries its own substrate ties and n-well ties.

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

The block budgets of the plan that the design does not meet are listed here. The rows that they serve are met, as the README shows.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Design
     - Source
   * - amplifier input capacitance
     - 30 fF
     - 2.2 to 2.5 pF at y, from about 0.34 fF of y-z coupling in the drawn core times 1 + A (the amplifier's own gate capacitance is 14 to 15 fF); the gain error rows are met with it
     - model bench, extracted core, every corner; amp_dc bench, schematic
   * - buffer noise
     - 60 uV
     - 170 uV at tt, 189 uV at fast_hot (1 kHz to 10 GHz)
     - noise bench, schematic
   * - noise of the hold amplifier, its switches and bias lines
     - 50 uV
     - 133 uV sampled on x - y in track (with the source, smp and az) and 121 uV of the held core at out through the buffer, at tt
     - noise bench, schematic

The figures come from the CI run of the electrical table.

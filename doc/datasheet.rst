DENSH datasheet
===============

DENSH samples a divided rail or battery voltage of 0.3 to 1.5 V at 1 MS/s and holds it for 500 ns at the input of the housekeeping ADC. The hold capacitance is split into Csh1 (4 units, 1 pF) from the hold node x to the amplifier input y and Csh2 (12 units, 3 pF) from x to the amplifier output z. In hold the amplifier keeps x still while the mux bus takes its charge, so the charge shared with the bus parasitic Cp falls to Cp (Vref - Vin) / (A Csh2). The measured rows are in the README.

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

A change of test or observe is registered at the start of a period, and ready stays low for the first period after a mode change or a reset release. While rst_n is low the switches are in track (smp, rst and az closed, rd and tm open), so the amplifier biases itself through az. Every level shifter opens its switch while vddl is absent.

In observe and test modes tm closes out onto the test bus 250 ns into the hold. In observe mode, with the bus holding a value from the other end of the range, out is within 0.241 mV of the input at the start and end of ready at tt and 0.375 mV at slow_cold, but 0.836 mV at fast_hot and 1.475 mV at slow_hot, against 0.5 mV (modes bench with the extracted core, the ``.ci/run`` sign-off run of commit 6d7285d).

Sequencer ports
---------------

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

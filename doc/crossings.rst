Crossing runs
=============

Each block's shortest bench, the whole channel and the modes bench were run once, outside CI, at three corners that the specification's ranges allow beyond the four locked ones (tt, slow_cold, fast_hot and slow_hot). The configuration is ``crossings/crossings.toml``, which adds the corners to ``signoff/densh.toml``. The run is ``make crossings`` of 2026-12-25 on commit 7ee173e (log in ``build/crossings.log``). The channel and modes benches simulate the extracted core there, and the block benches (switches, amp_dc, hold_loop, buffer_ac) the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
     - vddl
   * - fast_hot_low
     - ff
     - 2.7 V
     - 125 C
     - bcs
     - 1.08 V
   * - slow_cold_bcs
     - ss
     - 2.7 V
     - -40 C
     - bcs
     - 1.08 V
   * - fast_hot_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - 1.32 V

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - channel, worst held error (extracted core)
     - 0.250 mV
     - 0.245 mV
     - 0.223 mV
   * - channel, non-overlap at the switch gates
     - 30.5 ns
     - 30.5 ns
     - 30.7 ns
   * - switches, smp on-resistance
     - 128 Ohm
     - 170 Ohm
     - 52 Ohm
   * - switches, az on-resistance at 0.9 V
     - 3.7 kOhm
     - 2.3 kOhm
     - 2.4 kOhm
   * - switches, az pedestal
     - -0.047 mV
     - -0.052 mV
     - -0.068 mV
   * - amp_dc, lowest gain over trip +/- 0.3 V
     - 57.5 dB
     - 72.1 dB
     - 55.5 dB
   * - amp_dc, diode resistance
     - 6.65 kOhm
     - 5.26 kOhm
     - 6.75 kOhm
   * - hold_loop, phase margin
     - 70.5 deg
     - 70.9 deg
     - 70.2 deg
   * - buffer_ac, margin into 2 pF
     - 68.8 deg
     - 66.4 deg
     - 81.0 deg
   * - buffer_ac, margin onto the test bus
     - 64.9 deg
     - 63.9 deg
     - 68.4 deg
   * - modes, held error at ready in observe mode (observe_ready, extracted core)
     - 1.017 mV (missed)
     - 0.458 mV
     - 2.026 mV (missed)

Every block keeps working at these corners, and every specification row that the benches print is met. The project's own row observe_ready misses at fast_hot_low and fast_hot_wcs, as it does at fast_hot and slow_hot: out is still 1 to 2 mV off at ready after the test mux closes onto a bus at the other end of the range. The two hold-amplifier budgets miss here as they do at fast_hot and slow_cold (``amp_gain_window`` and ``amp_diode`` in ``signoff/pending``), and nothing else was found. The buffer's gain at fast_hot_low is 73.7 dB at a 0.3 V input, below its 74 dB budget, which the plan sets at slow_cold.

Buffer resistors at fast_hot_low
--------------------------------

The operating point of the channel at fast_hot_low prints OSDI warnings that the voltage from the ends of the buffer's rhigh (xpg) and rppd (xzero) resistors to their body terminal exceeds vmax. The kit sets no vmax for either, so the model's default of 9.9e9 V applies, and the warnings come from the first Newton steps of the operating point, which diverge before gmin stepping takes over. A 5 us transient of the channel deck at that corner, run by hand from ``signoff sim crossings/crossings.toml channel --corner fast_hot_low`` with the resistor nodes saved, on the schematic core of commit 2d30d2c (the buffer is the same as now), kept every resistor end within 0 to 2.49 V of the body terminal (vss) and within 0.15 V across each resistor, inside the 2.7 V supply of that corner. No warning was printed during the transient.

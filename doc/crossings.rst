Crossing runs
=============

Each block's shortest bench, the whole channel and the modes bench were run once, outside CI, at three corners that the specification's ranges allow beyond its own three. The configuration is ``crossings/crossings.toml``, which adds the corners to ``signoff/densh.toml``, and the run is ``make crossings`` of 2026-12-24 on the schematic, after the buffer's class-AB load and 1.9 pF compensation (the circuits of commit eaf79bd) (log in ``build/crossings.log``).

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
   * - channel, worst held error
     - 0.102 mV
     - 0.110 mV
     - 0.102 mV
   * - channel, non-overlap at the switch gates
     - 30.8 ns
     - 30.8 ns
     - 30.9 ns
   * - switches, smp on-resistance
     - 128 Ohm
     - 170 Ohm
     - 52 Ohm
   * - switches, az on-resistance at 0.9 V
     - 3.7 kOhm
     - 2.3 kOhm
     - 2.4 kOhm
   * - switches, az pedestal
     - -0.033 mV
     - -0.039 mV
     - -0.052 mV
   * - amp_dc, lowest gain over trip +/- 0.3 V
     - 57.5 dB
     - 72.1 dB
     - 55.5 dB
   * - amp_dc, diode resistance
     - 6.65 kOhm
     - 5.26 kOhm
     - 6.75 kOhm
   * - hold_loop, phase margin
     - 70.2 deg
     - 70.7 deg
     - 69.9 deg
   * - buffer_ac, margin into 2 pF
     - 68.8 deg
     - 66.4 deg
     - 81.0 deg
   * - buffer_ac, margin onto the test bus
     - 64.9 deg
     - 63.9 deg
     - 68.4 deg
   * - modes, held error at ready in observe mode (observe_ready)
     - 1.011 mV (missed)
     - 0.533 mV (missed)
     - 1.844 mV (missed)

Every block keeps working at these corners, and every specification row that the benches print is met. The project's own row observe_ready misses at all three, as it does at fast_hot: out is still 0.5 to 1.8 mV off at ready after the test mux closes onto a bus at the other end of the range. The two hold-amplifier budgets miss here as they do at fast_hot and slow_cold (``amp_gain_window`` and ``amp_diode`` in ``signoff/pending``), and nothing else was found. The buffer's gain at fast_hot_low is 73.7 dB at a 0.3 V input, below its 74 dB budget, which the plan sets at slow_cold.

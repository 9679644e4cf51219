Crossing runs
=============

Each block's shortest bench, the whole channel, the modes bench and the supply step were run once, outside CI, at three corners that the specification's ranges allow beyond the four locked ones (tt, slow_cold, fast_hot and slow_hot). The configuration is ``crossings/crossings.toml``, which adds the corners to ``signoff/densh.toml``. The run is ``make crossings`` of 2026-12-25 on commit 2aef58a. The channel, modes and supply-step benches simulate the extracted core there, and the block benches (switches, amp_dc, hold_loop, buffer_ac) the schematic.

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
     - 1.379 mV
     - 1.070 mV
     - 1.842 mV
   * - channel, non-overlap at the switch gates
     - 30.5 ns
     - 30.5 ns
     - 30.7 ns
   * - switches, smp on-resistance
     - 128 Ohm
     - 170 Ohm
     - 52 Ohm
   * - switches, az on-resistance at 0.9 V
     - 7.5 kOhm
     - 4.7 kOhm
     - 4.7 kOhm
   * - switches, az pedestal
     - -0.94 mV
     - -0.82 mV
     - -1.50 mV
   * - amp_dc, lowest gain over trip +/- 0.3 V (amp_gain_window)
     - 75.0 dB
     - 73.9 dB
     - 74.7 dB
   * - amp_dc, lowest gain over trip +/- 0.5 V (amp_gain_wide)
     - 64.6 dB
     - 70.4 dB
     - 64.2 dB
   * - amp_dc, diode resistance
     - 2.49 kOhm
     - 1.95 kOhm
     - 2.46 kOhm
   * - amp_dc, trip point against vdd
     - 0.11 mV/V
     - 0.12 mV/V
     - 0.65 mV/V
   * - amp_dc, amplifier current
     - 87.0 uA
     - 88.1 uA
     - 88.6 uA
   * - hold_loop, phase margin
     - 60.9 deg
     - 61.3 deg
     - 65.4 deg
   * - buffer_ac, margin into 2 pF
     - 67.0 deg
     - 72.9 deg
     - 80.1 deg
   * - buffer_ac, margin onto the test bus
     - 65.7 deg
     - 68.5 deg
     - 69.7 deg
   * - buffer_ac, gain at the worst input
     - 74.8 dB
     - 77.4 dB
     - 74.8 dB
   * - modes, out at ready against a normal-mode hold (observe_ready, extracted core)
     - 0.377 mV
     - 0.221 mV
     - 0.322 mV
   * - modes, out at ready against the sampled input
     - 1.436 mV
     - 1.074 mV
     - 1.834 mV
   * - supply_step, out against an unstepped copy (extracted core)
     - 0.029 mV
     - 0.030 mV
     - 0.089 mV
   * - supply_step, the buffer's share
     - 0.023 mV
     - 0.022 mV
     - 0.026 mV

Every block keeps working at these corners, and every row that the benches print is met, the project's own included. The amplifier's diode resistance is 2.49 kOhm at fast_hot_low, close to the 2.5 kOhm that the plan sets at slow_cold only, and the buffer's gain is 74.8 dB at the hot corners against a 74 dB budget set at slow_cold. The amp_dc sweep ends 0.6 V above the trip point, at 1.5 V, where the gain is still above 66 dB at all three corners, and every point of it was a DC solution (Design failures, Operating points of the gain sweep). No log of the run holds a transient fallback.

Buffer resistors at fast_hot_low
--------------------------------

The buffer's rhigh gate resistor is gone with its quasi-floating gate. Copies of the channel deck of this run at fast_hot_low and of the modes deck of the CI run of 2aef58a at fast_hot were run directly in ngspice with both ends of the rppd nulling resistor saved. It carries at most 0.14 V across it and stays between -0.07 V and 0.84 V from its body terminal, and neither log holds a model warning.

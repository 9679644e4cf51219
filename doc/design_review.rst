Design review
=============

The plan was reviewed by working concrete cases through it before any circuit existed, and again by a second reading of the plan against the specification. Each case below held for the plan. The table gives the failing case, its severity, the fix and the run that now covers it. A case marked open stays in ``signoff/pending`` until its run exists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Observe mode, perfect channel at 1.5 V. The bus floats at the old held value from rd opening until rst closes, so a meter average over the whole hold reads 1.575 V, and a buffer offset reads as droop.
     - serious
     - tm closes 250 ns into the hold and opens with rd, so the test bus carries only the settled output. The test routine works from the window times (0.469 us and 16.49 us) and solves for the held value and the droop rate.
     - The sequencer makes the window (``rtl/densh_seq.sv``). The test routine ``tools/dcmeter.py`` is tested on synthetic test-bus waveforms with the float, an offset, a droop and the meter load (``tests/test_dcmeter.py``). The dcmeter bench runs the channel with the extracted core in observe and test mode at fast_hot and holds the routine to the held output (own rows dcmeter_droop and dcmeter_gain_error).
   * - DR-2
     - fast_hot, 1.5 V input. With 1.8 pF of Csh2, z moves 0.35 V in hold plus the open-loop drift and leaves the amplifier's high-gain window.
     - serious
     - Csh2 is 12 units (3 pF), which fills the 4 x 4 array and cuts the excursion to 0.23 V. The amplifier budget is 66 dB over trip +/- 0.3 V, az injection at most 2 mV and half a clock from az to smp opening.
     - Linearity bench at every corner, fast_hot included (rows gain_error and inl). The amp_dc bench sweeps gain against z at each corner (own row amp_gain_window, met at every corner since the amplifier trips against vref, RV-7).
   * - DR-3
     - slow_cold, 1.2 V step. With the amplifier as a 27 kOhm diode, 28 mV of the step is left when az opens, and the loop does not remove it.
     - serious
     - Track lasts 406.25 ns. The amplifier may take 60 uA and should be a diode of at most 2.5 kOhm at slow_cold.
     - Settling bench at every corner with steps up and down (row settling). The diode figure is own row amp_diode, 1.95 kOhm at slow_cold with the amplifier on vref.
   * - DR-4
     - Normal mode, observe asserted while ready is high. If tm followed at once, the 2 pF output would share with the 10 pF test bus while the ADC converts.
     - moderate
     - observe and test are registered at the start of a period, and ready stays low for the first period after a mode change or reset release.
     - modes bench at every corner (own rows mode_change and mode_ready). The sequencer testbench changes mode in every half clock of each period and checks ready (row sequencer_bench).
   * - DR-5
     - vdd at 3.3 V with vddl at 0. Both pull-downs of every level shifter are off, the latches float and half of each transmission gate conducts from vin to vref.
     - moderate
     - Each level shifter has a weak pull that opens its switch without vddl. In reset the switches are in track with rd and tm open.
     - Startup bench at every corner (rows startup and startup_order), switches bench (off_leak_na).
   * - DR-6
     - fast_hot, end of hold. kT/C on Csh1 is 78 uV at 398 K, not 65 uV, and the hold amplifier adds noise, so the total exceeds 120 uV.
     - moderate (stretch row)
     - The noise budget is set at fast_hot: kT/C 78 uV, hold amplifier 50 uV, buffer 60 uV.
     - Noise bench at every corner (stretch row noise), which now includes the hold amplifier (RV-2). The estimate misses 120 uV (``noise_stretch``).
   * - DR-7
     - Between smp opening and rd closing the Miller loop drives only parasitics, so a margin shown with rd closed says nothing about this state.
     - moderate
     - The hold-loop bench takes the worse margin of the two states.
     - hold_loop bench at every corner (row hold_loop_pm).
   * - DR-8
     - The power budget's items summed to 0.67 mW, not 0.64 mW, and the level shifters take nearer 25 uW.
     - minor
     - The budget was corrected to 0.75 mW.
     - Power bench (row power).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The bus is reset to vref in every track, so each hold starts from the same place. A settling bench that compares the first hold after a step with a hold three periods later cancels the unfinished hold transient, which is linear in the input and so also hides in the gain error.
     - serious
     - The settled value comes from a hold of the same input stretched to 2 us by PWL phases with tm open, and the 500 ns output is compared with it.
     - Settling bench (row settling), fixed.
   * - SR-2
     - The gain error, settling and model rows apply to the extracted core, but the plan only puts the core into its own configuration with one row. 12 fF between y and z would add 0.42 % of gain error that the schematic never shows.
     - serious
     - Once the core is drawn, the linearity, settling and model benches run at every corner with the extracted core in place of the schematic, and fail when the extraction is missing.
     - ``signoff/densh.toml`` lists densh_core with its layout, so the channel, start-up, linearity, settling, droop, mismatch, power and modes benches run on its extraction at every corner, and a missing layout fails the run. The core's own row core_gain_error runs in ``signoff/densh_core.toml``.
   * - SR-3
     - A 10 MOhm meter on the 10 pF test bus decays it by 0.28 % in observe mode and hardly at all in test mode, which the routine reads as -8 mV of droop.
     - moderate
     - The meter input must be at least 10 GOhm, or the routine takes the meter resistance and corrects for the decay. Its test waveforms include that load.
     - The routine takes the meter resistance and the bus capacitance, corrects the decay while the bus floats and refuses a meter under 10 GOhm. Its tests include the meter load and show that the correction matters (``tests/test_dcmeter.py``). The dcmeter bench loads the test bus with 10 GOhm.
   * - SR-4
     - The startup check asked that no switch conducts until reset is released, while the reset state closes smp, rst and az. A correct sequencer failed it, and one that satisfied it left y floating.
     - moderate
     - The startup bench checks that no switch conducts while vddl is absent, and that only smp, rst and az conduct from then until reset is released.
     - Startup bench (own row startup_order), fixed.

Changes to the plan made during design
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PC-1
     - The buffer sits outside the core, but the core's port list carries no bias line, so the buffer cannot be biased.
     - serious
     - densh_core exports vbn, vbp and vbpc.
     - Channel bench.
   * - PC-2
     - The mux bus parasitic Cp belongs to the chip's mux, but the bus is internal to the channel, so no bench can load it.
     - serious
     - densh has a bus port between vin and vref.
     - Every channel bench loads it with 1 pF.
   * - PC-3
     - With the unity-gain connection inside the buffer, no bench can break the loop to measure its margin.
     - moderate
     - densh_buffer has a separate inverting input (inm), and densh ties out to inm.
     - buffer_ac bench (rows pm_load and pm_bus).
   * - PC-4
     - With one tail source and the gain in the pmos input device, the amplifier's trip point sits about 1.1 V below vdd (1.46 V at slow_cold, 2.52 V at fast_hot), not near vref, so the nmos az switch has little gate drive.
     - moderate
     - The az switch was first kept as an nmos with a half-size dummy. It left y settling for microseconds at ss and 125 C (RV-1 below), and became a transmission gate with a half-size dummy on each half. Since the trip point moved to vref (RV-6) the nmos alone has 1.8 V of drive, and az is one nmos with no dummy (RJ-3).
     - Channel and settling benches at every corner, slow_hot included.

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - ss, 3.6 V, 125 C, wcs passives. Settling reads 0.412 mV against 0.5 mV, and the hold starts 0.6 mV high and drifts. The review put it down to the buffer's quasi-floating gate.
     - serious
     - The corner slow_hot was added. Runs showed that the held bus itself was high, because the nmos az switch had almost no drive at the trip point and y had not settled when az opened. The az switch became a transmission gate (Design failures, Settling at slow_hot); the buffer was left as it is. The droop bench at slow_hot still reads 0.46 mV on the extracted core, but its first sample falls where tm closes, 750 ns into the hold: out is then 0.28 mV above the bus while the buffer recovers from the test bus, as in observe_ready, and the bus itself moves 0.14 mV over the hold (``signoff sim signoff/densh.toml droop --corner slow_hot``, bus and out saved).
     - Settling bench at slow_hot on the extracted core (row settling).
   * - RV-2
     - The noise estimate takes kT/C of Csh1 through an ideal 1 kOhm and leaves out the hold amplifier, and whether the buffer's poly resistors make noise is not shown.
     - moderate (stretch row)
     - The noise bench prints the noise left on x - y when az opens in track (source, smp, the amplifier as a diode and az), the core's noise at the bus in hold, the buffer's noise, and the integrated noise of an rppd and an rhigh resistor into 1 pF against an ideal resistor.
     - Noise bench at every corner (stretch row noise) and its known-answer test.
   * - RV-3
     - The gain-window sweep of the amp_dc bench has no test, so a swapped sign or a factor of 2 would go unseen.
     - minor
     - The sweep is its own file with known-answer cases: an asymmetric amplifier and its mirror image, and a missing output, which must fail.
     - ``tests/test_measurements.py`` (amp_dc cases).
   * - RV-4
     - ff, 2.7 V, 125 C. The operating point prints warnings that the buffer's rhigh and rppd exceed the model's vmax.
     - minor
     - The kit sets no vmax, so the model's default of 9.9e9 V applies, and the warnings come from the diverging first Newton steps before gmin stepping. Through a 5 us channel transient at that corner the resistor ends stay within 0 to 2.49 V of their body terminal and 0.15 V of each other.
     - A channel run at the crossing corner fast_hot_low, recorded in Crossing runs.
   * - RV-5
     - The power row counts both supplies but not the sequencer, which runs in co-simulation.
     - minor
     - The flow reports the routed sequencer's power at 16 MHz (24.7 uW at the typical library corner, with the switching of a gate-level run in normal mode), and the README adds it to the transistor power.
     - ``flow/run.sh`` through the flow bench (rows flow_violations, flow_setup_slack and flow_hold_slack).

Review of the plan for the drawn core, the model and the logic
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RI-1
     - The non-overlap and start-up measurements probe xdut.xcore.xswitches.az_n and the like, which the flat extraction does not have, so the channel rows would go unmeasured.
     - serious
     - The measurements probe the flat names (xdut.xcore.xswitches_az_n), and the channel and start-up benches were run on the extraction before the whole run.
     - Channel and start-up benches on the extracted core (rows nonoverlap and startup_order).
   * - RI-2
     - The second circuit fault was to tie a cascode gate wrong in the hold amplifier's schematic. Once the core is drawn the channel simulates its extraction, so the patch changes nothing that a row reads.
     - serious
     - The fault is planted in the buffer, which stays schematic and gives the model its gain and offset. Its first-stage mirror output is wired as a second diode.
     - Fault buffer_mirror_output_diode, caught by the gain_error row (1.22 % at tt against 0.5 %). By hand on a patched copy at tt the model bench's buffer gain falls from 0.99996 to 0.98947, and the model's gain error moves from -0.029 % to -1.078 %.
   * - RI-3
     - Both sides of model_agreement are about 0.03 % against a 0.1 percentage-point bar, so a model without the Cp term, with A wrong by a factor of 5 or with the Cp term of the wrong sign still agrees.
     - serious
     - The model bench also prints both signed gain errors and the largest per-input difference of held error with each side's error at 0.9 V removed, held to 55 uV by an own row. A model with A halved or doubled, or with the Cp sign swapped, reads 71 uV or more at every corner.
     - Model bench at every corner (rows model_agreement and model_held_error) and ``tests/test_model_compare.py``, which runs the model with the tt parameters, with A halved and doubled and with Cbus negated and zero.
   * - RI-4
     - signoff runs only benches that a row names, and at tt the droop is near 1 uV, so a routine that doubles or negates droop would agree.
     - moderate
     - The dcmeter bench runs at fast_hot and prints the routine's figures beside those of the held output, with own rows on the differences.
     - Rows dcmeter_droop (at most 0.1 mV) and dcmeter_gain_error (at most 0.05 percentage point) at fast_hot.
   * - RI-5
     - A command bench of the analog configuration must read the netlist, so a GDS-only rule script fails there, and a patched layout script without a build step leaves the clean GDS in the fault's copy.
     - moderate
     - The rule bench layout_rules is in ``signoff/densh.toml`` with no corners, and the layout fault has the build ``make layout``.
     - Rows lu_b and wide_space, the fault amplifier_tie_dropped and ``tests/test_layout_rules.py``.

Review of the signed-off channel
--------------------------------

The channel that first met every row was run as the power-management chip will run it: supply steps, a larger bus parasitic, mode changes against a test bus at the other end of the range, and the signoff notes read run by run. The plan had no row for the supply. The figures under Covered by in this section and the next come from the CI run of 2aef58a: the supply_step, modes and mismatch benches on the extracted core, the amp_dc and noise benches on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-6
     - vdd falls by 100 mV with a 10 ns edge 250 ns into a hold of 1.5 V. The held value followed it one for one: 104.2 mV at out at tt, because the hold amplifier's trip point was vdd less the gate-source voltage of its pmos gain device, and y keeps the trip point through the hold while x - y keeps the held charge. Ripple of the chip's converters on the battery would reach the ADC undivided.
     - serious
     - The hold amplifier trips against vref: a pmos pair with y on one gate and vref on the other, in a current-mirror cascode amplifier (Design failures, Hold amplifier on vref). The supply_step bench compares out with an unstepped copy of the channel, with the core's and the buffer's shares and the change of x - y beside it; its limit is 0.5 mV, and the plan gives the amplifier's trip point 1.5 mV/V of it.
     - supply_step bench at every corner on the extracted core (own row supply_step: 0.031 to 0.088 mV), amp_dc bench (own row amp_trip_supply: 0.12 to 0.65 mV/V).
   * - RV-7
     - fast_hot. The amplifier kept 66 dB only 0.13 V above its trip point, so with twice the specified bus parasitic z left its high-gain window in hold and the held error at 1.5 V reached -1.46 mV.
     - serious
     - The new amplifier has z room on both sides of vref: 66 dB over the trip point +/- 0.3 V and 60 dB over +/- 0.5 V at every corner.
     - amp_dc bench at every corner (own rows amp_gain_window: 73.9 to 74.7 dB, and amp_gain_wide: 63.1 to 70.4 dB). Each point of its sweep must be a DC solution, or the figures read failed (Design failures, Operating points of the gain sweep).
   * - RV-8
     - Observe mode, fast_hot. When tm closed onto a test bus at 0.3 V while out held 1.5 V, the quasi-floating gate of the buffer's load kept a 0.4 us tail past ready (-0.66 mV at its start, +0.84 mV at its end), and added 0.6 mV to the supply step.
     - serious
     - The buffer's class-AB output takes its quiescent current from a translinear loop at every instant, with no stored gate charge (Design failures, Buffer recovery from the test bus).
     - modes bench at every corner (own row observe_ready: 0.016 to 0.279 mV) and the buffer's share of the supply step (step_buffer_mv: 0.021 to 0.026 mV, printed by the supply_step bench).
   * - RV-9
     - signoff noted that an operating point of the mismatch bench converged only by ngspice's transient fallback, which could leave a level shifter metastable at the start of a sample.
     - moderate
     - The test bus had no DC path behind the open test mux. The channel fixture starts it at vref with ``.ic``, and the sample converges by gmin stepping with the same latch states (Design failures, Operating point of a mismatch sample). The amp_dc bench had the same fallback at slow_cold and was mended as well.
     - mismatch bench at slow_cold, 30 samples (row mismatch). The CI run of 2aef58a gives no note of a transient fallback.
   * - RV-10
     - The noise estimate took the core's noise at the bus and the buffer's noise at its output with a quiet input, and added the two, while the ADC sees the bus noise through the buffer's bandwidth.
     - moderate (stretch row)
     - The noise bench takes the noise at out in hold in one analysis, which holds the core's share through the buffer, and prints the core's share, the buffer's own and the noise sampled on x - y each as its own figure. The poly resistors' noise check stays.
     - noise bench at every corner (stretch row noise, 222 to 290 uV, missed and pending) and its known-answer cases, one of which must fail when the noise at out is below the buffer's own.

Review of the plan for the supply, the buffer and the drawn channel
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RJ-1
     - An nmos input under a current source also ignores vdd, but puts the trip point one gate-source voltage above vss, about 0.8 V at fast_hot, and leaves z too little room below it for 60 dB; nmos-input versions had already lost gain on the low side.
     - serious
     - The trip point is vref, with a pmos input pair and large cascodes, so z has room on both sides; the amplifier may take 100 uA with its fold branches.
     - amp_dc bench at every corner (own rows amp_gain_window, amp_gain_wide and amp_current: 88.0 to 88.9 uA).
   * - RJ-3
     - A trip point with 0.25 mV of supply error and a buffer with 0.25 mV use the whole 0.5 mV, while about 2 fF from y to nodes that follow vdd (the gate of the az switch's nmos dummy, held at vdd through the hold by its level shifter, and the n-wells of a pmos az half) would add 0.2 to 0.26 mV on Csh1.
     - serious
     - The shares are 0.15 mV for the trip point (1.5 mV/V), 0.1 mV for coupling into y (at most 1 fF) and 0.25 mV for the buffer. With y at 0.9 V an nmos az switch alone has 1.8 V of drive, so az is one nmos with no dummy and no n-well near y.
     - supply_step bench at every corner, which prints x - y beside out: x - y moves by at most 0.005 mV and the held bus by 0.008 to 0.062 mV, with y following the amplifier's trip point. In the extraction of the CI run of 2aef58a, y has 25 aF to vdd and to nodes held a fixed voltage from it (vbpc and the source of a turn-around device).
   * - RJ-4
     - The modes bench compared out at ready with the input, so the pedestal and the gain error, which do not depend on the mode, counted against a 0.5 mV limit on the recovery.
     - moderate
     - observe_ready and mode_change compare out at the start and end of ready with out at the same times in a normal-mode hold of the same input, in a copy of the channel in the same deck, and print the error against the input beside them.
     - modes bench at every corner (own rows mode_change, observe_ready and mode_ready) and its known-answer, swapped and missing cases, one of which lacks the normal-mode copy and must fail.

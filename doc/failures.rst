Design failures
===============

Each note gives what failed, its cause and the fix.

Circuits
--------

Track switch too weak at slow_cold
   The first smp gate measured 261 Ohm at 1.5 V on slow_cold against a 200 Ohm budget. It had been sized from 1 um wide test devices, which show about 50 % more nmos conductance per micron at 1.5 V than 7 to 10 um fingers. It was resized from 10 um finger data and now measures 170 Ohm.

Pedestal from the az switch
   A plain 1u/0.45u nmos az switch left -2.5 mV (tt) to -3.0 mV (fast_hot) on y. A half-size dummy on y, driven from the level shifter's complementary output, which always moves after the true output when the switch opens, takes the charge back and leaves about -0.05 mV.

Buffer input pair in triode at 0.3 V
   A 6u/4u nmos mirror sat at 1.05 V of gate voltage, above the input plus the pmos threshold, so the input pair left saturation at the bottom of the range. A wide, weakly inverted mirror (48u/2u, about 0.76 V at tt) fixed it.

Buffer phase margin at fast_hot
   With a 1 kOhm nulling resistor the margin into 2 pF fell to 54 degrees at fast_hot. An rppd resistor of about 2.1 kOhm puts the zero in the left half-plane and gives 63 degrees.

Buffer recovery from the test bus
   In observe mode the test mux closes out onto the 10 pF test bus 250 ns into the hold, and the bus still holds the previous sample. The buffer sources only its 60 uA output bias, so out slewed for about 200 ns and overshot, and at tt it was 259 mV off at the end of ready. The modes bench found it and keeps it as the own row observe_ready. Three attempts are recorded, each measured with ``signoff sim signoff/densh.toml modes`` on the schematic:

   1. Class-AB output through a quasi-floating gate: the load's gate pg is tied to first by about 2 pF and to vbp by about 220 kOhm, so the load sources far more than its bias while out slews up. At tt the error fell from 258.9 mV to 0.949 mV. What was left was ringing (147 mV overshoot, about 80 ns period) and the 25 ns time constant of the mux switch on the 10 pF bus.
   2. A test-mux switch twice as wide (nmos 4 um, pmos 12 um), to shorten that time constant: worse, 1.591 mV at tt, since out lost more charge to the bus at once and rang longer. The switch went back to 2 um and 6 um.
   3. Faster compensation: Cc from about 2.9 pF to 1.9 pF, with the nulling resistor from about 2.1 to 4.2 kOhm to keep the phase margin (pm_load 73.8 and pm_bus 66.5 degrees at tt; the lowest are pm_load 60.8 at slow_cold and pm_bus 60.8 at fast_hot). The row is met at tt (0.197 mV) and slow_cold (0.424 mV) but not at fast_hot (0.917 mV). The remainder is the memory of the quasi-floating gate: pg leaks through its resistor while it is pushed during the edge, and the offset it keeps decays with 0.4 us, about 0.8 mV at out at fast_hot. The held-noise estimate rose from 138.8 to 168.2 uV at tt, a stretch row that was already missed.

   The row stayed open at fast_hot with 0.917 mV, and the review of the signed-off channel found 1.476 mV at slow_hot. Three more attempts replaced the quasi-floating gate. Attempt 4 was measured with ``signoff sim signoff/densh.toml modes`` at fast_hot and slow_hot (extracted core, schematic buffer), against the sampled input as the bench then did. Attempts 5 and 6 used copies of the modes and buffer_ac decks with each candidate buffer, run directly in ngspice with one channel, and compared out at ready with out just before tm closed.

   4. Floating class-AB pair between pg and first, fed with 5 uA by a cascoded source into pg, the gates of the pair held by translinear stacks: 4.24 mV at fast_hot and 3.15 mV at slow_hot. The nmos of the pair pulled pg down without limit while first was low, but only the 5 uA source pulled it back up, about 60 ns for 0.8 V on the load gate, so the load went on sourcing after out had recovered. The same 5 uA into 0.4 pF of load gate put a pole near 11 MHz and cost 15 to 20 degrees (48.9 degrees into 2 pF at fast_hot in a copy of the buffer_ac deck).
   5. The load as a 10 x mirror of a pmos diode at pg, so that the current the pair draws from pg sets the load current and the diode pulls pg back within a few ns, with a copy of the diode current returned into the mirror diode to balance first. pg no longer lagged, but with 2 um long output devices and Cc of 1.9 to 2.6 pF out still rang with the test bus, 1 to 3 mV at the start of ready at fast_hot and slow_hot. The driver was moderately inverted (0.6 mS at 57 uA), and its gate capacitance on first set the second pole, so with the mux resistance (1.3 to 2.5 kOhm) on out the loop crossed at 8 to 9 MHz with 52 to 61 degrees.
   6. The test mux at 1 and 3 um, at 3 and 9 um, and with its gates slowed by an RC: the narrow switch left the test bus 2.7 mV short at ready at slow_hot, the wide one rang longer, and the slowed gate closed too late. The switch stays at 2 and 6 um.

   The output devices are now 1 um long, 144 um (driver) and 120 um (load) wide, both weakly inverted, which gives more gm for the current and a quarter of the gate capacitance, and Cc is 1.6 pF. The modes bench now compares out with a copy of the channel in normal mode (Design review, RJ-4). In the CI run of 2aef58a observe_ready reads 0.016 mV at tt, 0.277 mV at slow_cold, 0.101 mV at fast_hot and 0.279 mV at slow_hot (extracted core), with pm_load 67.8 and pm_bus 62.1 degrees at fast_hot, the lowest.

Buffer pair symmetry at a 0.3 V input
   The first class-AB versions let first rest 10 to 16 mV away from the mirror diode. At a 0.3 V input the pair runs with little drain voltage, and the difference made the two halves respond unequally to the common mode: CMRR fell to 79 dB at slow_cold and 55 to 60 dB at the hot corners, and the offset grew to 2.2 mV (``signoff sim signoff/densh.toml buffer_ac`` and an operating point of the buffer). The driver width is now chosen for the mirror's current density, so first rests within about 5 mV of the mirror voltage and CMRR is 90.5 dB at slow_cold.

Buffer resistors beyond their rated voltage
   The design review found model warnings for the buffer's rhigh and rppd resistors at ff, 2.7 V and 125 C. The rhigh gate resistor is gone with the quasi-floating gate. The remaining rppd nulling resistor carries at most 0.14 V across it and stays between -0.07 V and 0.84 V from its body in the modes bench at fast_hot and in the channel bench at the crossing fast_hot_low (copies of the decks of the CI run of 2aef58a and of ``make crossings`` on the same commit, run with the two ends saved), and neither log holds a model warning.

Settling at slow_hot
   At ss, 3.6 V and 125 C the settling bench gave 0.413 mV against 0.5 mV on the schematic. The first hold after the 1.2 V step sat 0.36 mV above the settled hold on the bus itself, not only at out, so the buffer's quasi-floating gate was not the cause. At az opening y was 0.32 mV below the trip point that it reached a period later. The trip point is about 1.1 V under vdd, so the nmos az switch had only about 1.2 V of gate drive at ss and 125 C and closed the amplifier's diode loop through a very high resistance. Each run below is the settling bench at slow_hot on the schematic, changed by hand in a copy of the deck:

   1. The buffer's 220 kOhm gate resistor fed from an ideal copy of vbp: 0.421 mV, no change.
   2. Every bias line of the buffer, then of the hold amplifier, from ideal copies: 0.419 and 0.386 mV.
   3. The az nmos eight times wider: 0.048 mV, but the half-size dummy no longer matched and the pedestal moved to 8.9 mV.

   The az switch is now a transmission gate (nmos and pmos of 1u/0.45u), each half with a half-size dummy driven by the other half's gate. The pmos has 2.4 V of drive at the trip point. Settling at slow_hot is 0.055 mV on the schematic and 0.052 mV on the extracted core. The buffer was not changed, so the change leaves observe_ready where it was on the schematic (1.47 mV at slow_hot); the values on the extracted core are in the README.

Test mux charge on the floating test bus
   The DC-meter routine first read -0.63 mV of droop over 32 us at 0.3 V on fast_hot, where the held output falls by 0.17 mV, so the dcmeter_droop row missed with 0.800 mV. When tm opens at the start of each period the test mux left -0.53 mV of channel charge on the floating 10 pF bus at 0.3 V (almost none at 1.5 V). The observe-mode average carries it for 750 ns of every 1 us, the test-mode average for 0.75 us of 32.5 us, so the routine took it for droop. Half-size dummies on the bus side of the mux, driven from the opposite gate, take the charge back. The routine's droop is now within 0.069 mV of the held output's and its gain error within 0.0023 percentage point (``signoff sim signoff/densh.toml dcmeter --corner fast_hot``, extracted core).

Hold amplifier gain window and diode resistance
   With one tail source only the device on the rail side has gain at DC, so the trip point sits one gate-source voltage below vdd. At fast_hot the pmos cascode then leaves z only 0.13 V of high gain above the trip point (55.5 dB at +0.3 V), while 0.6 V is left below it. The 60 uA budget gives a diode of 5.3 to 6.8 kOhm, which is 1/gm of the pmos gain device alone. Nmos-input versions had a trip point near 0.8 V at fast_hot and lost gain on the low side even at tt. Three attempts to centre the trip point in the window were run with ``signoff sim signoff/densh.toml amp_dc`` at the four corners on a copy of the schematic, each with the pmos gain device (8u/0.7u) changed so that it needs more gate voltage:

   1. 8u/1.0u: the lowest gain rose to 62.2 dB at fast_hot and 65.5 dB at slow_hot but fell to 67.4 dB at tt, and the diode grew to 5.9 kOhm at slow_cold and 8.6 kOhm at fast_hot. The input capacitance rose to 33 to 37 fF, over its 30 fF budget.
   2. 4u/0.7u: the gain no longer reached 66 dB at tt, fast_hot or slow_hot, because the larger overdrive leaves the gain device too little drain voltage under the cascode.
   3. 8u/1.4u: the same as the second attempt, and 45 fF of input capacitance.

   Both budgets want the gain device to carry its current with a small overdrive (gm for the diode) and a large gate voltage (room above the trip point), which one pmos device can only give at the expense of the other. A cascode inverter whose nmos and pmos inputs both carry gain, without the tail, puts the trip point near mid-supply and adds the nmos gm to the diode, and is the next step. The rows that these budgets serve (gain error, INL, settling) were met at every corner, and the two budgets stayed open until the amplifier was rebuilt on vref (next note), which meets both.

Hold amplifier on vref
   The amplifier was rebuilt with its trip point on vref: a pmos pair with y on one gate and vref on the other. Each attempt below was run with the amp_dc bench's deck, and the hold_loop bench's where stated, at the four corners on a scratch copy of the schematic:

   1. Folded cascode with its sinks on vbn: 70 dB in the middle, but the unit of the vbn line (4u/2u at 10 uA) saturates only near 0.3 V at fast_hot, so the gain fell to 47 dB at z = 0.4 V there. The sinks got their own weakly inverted gate line, and the cascode gate became a replica cascode over a replica sink at 70 % of its saturation current, which holds the fold node 0.18 to 0.23 V above vss at every corner. The bias block keeps its ports, since the buffer's bench instantiates it, so both lines are drawn inside the amplifier.
   2. The same with a tail of 80 uA and fold sinks of 47 uA: the diode met 2.5 kOhm, but the slew current was only 2 I_sink - I_tail, 19 uA, because the side that takes the whole tail can sink no more than its fold current. Slew of 40 uA either way with a fold current at least the tail current leaves 23 uA for each input device, which needs about 110 um of gate and 60 fF at y to reach 1/gm = 2.5 kOhm at slow_cold.
   3. A fold mirror with a gain of 4, so that both input devices' currents reach z: 1.9 kOhm and 47 uA, but the output current depended on the common sink gate with about 1.2 mS, which turned the local bias lines into a positive feedback loop (a right-half-plane pole near 100 kHz with z lightly loaded) and would have put the noise of the 2.5 uA bias diode at the output.

   The amplifier is now a current-mirror cascode amplifier: each side of the pair (8u/0.45u twice, 15 uA) drives an nmos diode, the vref side is mirrored three times straight to z and the y side through a pmos turn-around of 1 to 6, so the transconductance is three times that of one input device and a common-mode change of any current cancels at z. With 4 pF on z it meets every budget (amp_dc and hold_loop benches on the schematic in the CI run of 2aef58a): gain 73.9 to 74.7 dB within 0.3 V and 63.1 to 70.4 dB within 0.5 V, 88.0 to 88.9 uA, 14.1 to 15.1 fF, 1.95 kOhm and 90 uA of slew either way at slow_cold, 0.12 to 0.65 mV/V of trip point against vdd, and a phase margin of 61.0 to 66.5 degrees with unity gain at 8.1 to 10.7 MHz (rd closed) and 12.4 to 16.4 MHz (rd open).

Hold loop phase margin with the faster amplifier
   With three times the old transconductance and nothing but wiring on z while rd is open, the Miller loop crossed unity near 120 MHz, where the nmos mirror poles leave it almost no margin (5 degrees rd open, 49 degrees rd closed, ``hold_loop`` on a scratch copy at tt). Shorter turn-around devices moved the mirror pole but not far enough. A cap_cmim of 4 pF from z to vss brings the crossing to 12 to 16 MHz with rd open; 3 pF gave 56 degrees, too close to the limit.

Held value follows vdd
   The supply_step bench steps vdd by 100 mV with a 10 ns edge 250 ns into a hold (a rise at slow_cold, a fall elsewhere) and compares out at the end of ready with an unstepped copy of the channel. On the design of e4e8c97 it read 104.2 mV at tt, 100.8 mV at slow_cold, 104.5 mV at fast_hot and 103.6 mV at slow_hot against 0.5 mV (``signoff sim signoff/densh.toml supply_step`` at each corner, extracted core). y moved by 99.7 to 99.9 mV (97.0 mV at slow_cold), because the hold amplifier's trip point is vdd less the gate-source voltage of its pmos gain device, and x - y by a further 4.2 to 5.5 mV from the charge that y's capacitance to vss takes as y moves. The buffer added 0.41 to 1.15 mV of its own, the largest at fast_hot, from the 0.4 us memory of its quasi-floating load gate. With the class-AB pair and the diode mirror in its place the buffer's share (step_buffer_mv) is 0.021 mV at tt, 0.022 mV at slow_cold, 0.026 mV at fast_hot and 0.024 mV at slow_hot in the CI run of 2aef58a (extracted core). The amplifier now trips against vref, and az is a single nmos with no n-well or dummy gate held at vdd, so in the same run the held bus moves by 0.008 to 0.062 mV for the same step, y by 0.013 to 0.066 mV with the amplifier's trip point, and x - y by at most 0.005 mV; out moves by 0.031 to 0.088 mV against 0.5 mV.

Benches
-------

Operating point of the channel benches
   Linearity and settling stopped with "timestep too small" in the transient operating point. Every phase is low before the first clock edge, so x, y and the bus had no DC path. The fixture now sets them with ``.ic``, and the first period is a warm-up.

Operating point of a mismatch sample
   The first mismatch sample at slow_cold reached its operating point only through ngspice's transient fallback, after gmin and source stepping had failed, while the second converged at once (``signoff sim signoff/densh.toml mismatch --corner slow_cold --samples 2``). Its transient solution showed every level shifter resolved and the switches open, but the test bus had no DC path behind the open test mux. Starting it at vref with ``.ic`` in the fixture lets the same sample converge by gmin stepping, with the same latch states.

Operating point of the hold loop
   The loop bench's operating point failed silently and became a transient one, which left z 0.75 V from y and a 16 dB loop gain. x and the open bus have no DC path in hold. Leaks of 10 GOhm from x to the source and from the open bus to vref give one, far above the capacitors' impedance in the band of interest.

Operating points of the gain sweep
   At slow_cold every point of the amp_dc sweep from z = 0.97 V upward failed gmin and source stepping, and ngspice's transient fallback put z on the supply rail. Those points were not DC solutions: with the 1e9 H servo the fallback leaves a voltage across the inductor. The gain figures came from the points that converged, the window's top was printed as 2.7 V, and signoff noted the fallback. A scratch copy of the deck showed that the third amplifier copy on its own stepped supply made the joint operating point fail: without it, or without the diode copy, every point converged directly. The trip point against the supply is now read on the amplifier under test with its supply and bias stepped by 0.1 V after the sweep, and the measurement checks that each point leaves no voltage across the servo, or prints the sweep's figures as ``failed`` (known-answer case amp_dc_unsettled). ``signoff sim signoff/densh.toml amp_dc`` at the four corners, on the working tree that became 2aef58a, converged at every point with no gmin-stepping failure in 2 minutes, where slow_cold alone had taken 7; the top of the window is then the sweep's end, 1.5 V, at every corner, and the CI run of 2aef58a notes no transient fallback.

Sequencer outputs stuck low under d_cosim
   d_cosim maps a bracketed node list onto a vector most significant bit first, so the clock was wired to observe and reset was held. The bracket lists were reversed.

vlnggen options
   ngspice took ``--top-module`` as its own option. The sources are passed alone, wrapper first.

Silent failures of measures in .control
   A failed ``meas`` leaves the old value, and a figure computed from it came out as 0. Every measured value now starts from a sentinel, and the figure is printed as ``failed`` when one is left. The known-answer tests include a missing waveform for each measurement.

ngspice control-language traps
   ``$period.99e-6`` is read as one variable name, so measurement times are computed in a vector first. ``compose`` with ``$&`` values in an included file gave empty vectors, so the least-squares fit uses running sums. A variable substituted into an expression before ``^`` did not parse, so the noise figures use plot-qualified vectors (``noise2.onoise_total``). Noise sources need an AC value or the analysis aborts. A ``>`` in an ``if`` is taken as output redirection, which dropped the condition, so every comparison uses ``gt``, ``lt``, ``ge``, ``le`` and ``eq``. A ``let`` whose right side is a lone ``$variable`` came out empty, so the value is written as an expression.

AC bench sources
   The common-mode copies in the buffer bench first shared the loop copies' AC source, which excited the loops and read the gain as -85 dB. The common-mode copies have their own sources.

Slew-current signs
   The amp_dc bench first reported source and sink currents with inverted signs. The signs were corrected and the figures rerun.

Variables in an included control block
   The amp_dc measurement gave empty values once it was moved into its own file. ngspice reads " $" in an included file as the start of a comment, so ``let vo = $dir * k`` lost its right side. Every variable in that file now stands in parentheses or quotes.

Layout
------

z split at the amplifier
   The first core assembly failed LVS with z in three pieces. The z line from the switches stopped under the metal5 hop across y, below the stub from the amplifier's z pin, so the two never touched. The line now runs up to the stub and the hop starts there. The hop's metal4 landing pads also broke M4.d (minimum area) until they were drawn as 0.4 um squares.

Flat extraction stalls on the amplifier
   The first drawing of the new amplifier passed DRC by cell, but the flat extraction that signoff runs did not finish in 25 minutes. Every Metal2 lead from a source column started at the edge of the active, 0.03 um from the end of the column's own Metal2, and Magic's coupling extraction of those near-touching shapes on the substrate-tied vss net ran without end; with coupling off it took a second. The leads now start 0.5 um inside the columns, which DRC also wanted, and the core extracts in seconds.

Latch-up reach across the cascode row
   With ties only under the cascodes and in the vss rail over the mirrors, the middle of the 22 um cascode row lay 20.96 um from both, and the project's LU.b measure found four N+ areas beyond 20 um. A third tie row between the cascodes and the mirrors brings the worst to 12.2 um.

Model
-----

Open-loop drift before smp opens
   The first model let z settle to -A y between az opening and smp opening, so the charge that az leaves on y dropped out of the held value and the model showed no pedestal. On the extracted core z moves only about 20 mV in that half clock, against about 220 mV fully settled, because the open-loop amplifier integrates onto Csh2. The model now keeps z at the trip point when smp opens, and ChargeX takes what z drifted. Its pedestal is then within 11 uV of the extracted channel at every corner.

Input capacitance of the hold amplifier
   The model bench measures 1.3 to 2.0 pF at y where the plan budgets 30 fF for the amplifier's input. The 0.42 fF that the extraction finds between y and z acts at y as 1 + A times itself. It more than doubles the Cp term of the gain error, to about 0.025 % on the bus at tt, and the gain error rows stay met. The model carries it in Cinput, so model and extraction agree. On the redrawn core the extraction of the CI run of 2aef58a (``build/signoff/densh/netlists/densh_core.spice``) holds 0.33 fF between y and z, and with a gain of 7037 the model bench measures 2.37 pF at y at tt; the bus gain error there is 0.016 %.

Logic
-----

Unknown check in Icarus
   Icarus 13 returned 1 from ``$isunknown`` on a concatenation whose every bit was known, so the reset test counted unknowns that were not there. It tests a reduction XOR of the outputs instead, which is unknown exactly when a bit is.


densh mode change and observe mode with the sequencer

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

* observe is asserted at 2.95 us, while ready is high in the period at 2 us
.param observe_level=1 mode_at=2.95u

* inputs alternate across the range, so the test bus always holds a value far from the next one
vsource source 0 pwl(0 0.9 0.6u 0.9 0.601u 0.9 1.6u 0.9 1.601u 1.5 2.6u 1.5 2.601u 0.3 3.6u 0.3 3.601u 1.5 4.6u 1.5 4.601u 0.3 5.6u 0.3 5.601u 1.5)

.include measure_modes.spice

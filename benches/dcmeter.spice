densh dc meter readings of the test bus in observe and test mode, extracted core

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

* meter input resistance
rmeter tbus 0 10g

* observe mode first, test mode in a second run; every measured period follows one of the same
* input, so that it starts with the bus at its own end-of-hold value
* the input moves 15 ns after rd opens and before track starts
.param observe_level=1 low=0.3 high=1.5 step_at=5.015u
vsource source 0 pwl(0 {low} {step_at} {low} {step_at+1n} {high})

.include measure_dcmeter.spice

densh channel at 1 MS/s with the sequencer

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

* each input moves to the next one in the middle of the hold before its track,
* so a switch that leaks in hold shows as an error
vsource source 0 pwl(0 0.9 0.6u 0.9 0.601u 0.3 1.6u 0.3 1.601u 1.5 2.6u 1.5 2.601u 0.9 3.6u 0.9 3.601u 0.3)

.include measure_channel.spice
.include measure_nonoverlap.spice

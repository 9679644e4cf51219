densh mismatch sample at three inputs

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

vsource source 0 pwl(0 0.9 1u 0.9 1.001u 0.3 2u 0.3 2.001u 0.9 3u 0.9 3.001u 1.5)

.include measure_mismatch.spice

densh supply power over whole sample periods

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

vsource source 0 dc 0.9

.include measure_power.spice

densh linearity with a plain 4 pF hold, for comparison, on the schematic

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh_plain
.include ../compare/densh_plain.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

* period 0 warms up at the first input, then one input per period
vsource source 0 pwl(0 0.3 2u 0.3 2.001u 0.5 3u 0.5 3.001u 0.7 4u 0.7 4.001u 0.9 5u 0.9 5.001u 1.1 6u 1.1 6.001u 1.3 7u 1.3 7.001u 1.5)

.include measure_linearity.spice

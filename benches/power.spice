densh supply power over whole sample periods

.include channel_fixture.spice
.include sequencer_fixture.spice

vsource source 0 dc 0.9

.include measure_power.spice

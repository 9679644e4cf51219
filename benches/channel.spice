densh channel at 1 MS/s with the sequencer

.include channel_fixture.spice
.include sequencer_fixture.spice

* one input per period, each a large step from the last
vsource source 0 pwl(0 0.9 1u 0.9 1.001u 0.3 2u 0.3 2.001u 1.5 3u 1.5 3.001u 0.9 4u 0.9 4.001u 0.3)

.include measure_channel.spice

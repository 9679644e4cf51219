densh droop over two 32 us holds in test mode

.include channel_fixture.spice
.include sequencer_fixture.spice
.param test_level=1

* test mode takes effect at 1 us, so the holds run from 1.5 to 33.5 us and from 34 to 66 us
vsource source 0 pwl(0 0.3 33.5u 0.3 33.501u 1.5)

.include measure_droop.spice

densh droop over two 32 us holds in test mode

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice
.param test_level=1

* test mode takes effect at 1 us, so the holds run from 1.5 to 33.5 us and from 34 to 66 us
* the input moves away early in each hold, so a period that is not 32.5 us long shows as droop
vsource source 0 pwl(0 0.3 5u 0.3 5.001u 1.5 40u 1.5 40.001u 0.3)

.include measure_droop.spice

densh settling after 1.2 V steps up and down

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice

* phases as the sequencer makes them, but with two holds stretched to 2 us
* the stretched holds give the settled value of the same input, so an unfinished
* hold transient cannot cancel against itself (periods start at 0, 1, 2, 3, 5.5 and 6.5 us)
vaz az_logic 0 pwl(0 0 31.25n 0 32.25n {vddl} 437.5n {vddl} 438.5n 0
+ 1031.25n 0 1032.25n {vddl} 1437.5n {vddl} 1438.5n 0
+ 2031.25n 0 2032.25n {vddl} 2437.5n {vddl} 2438.5n 0
+ 3031.25n 0 3032.25n {vddl} 3437.5n {vddl} 3438.5n 0
+ 5531.25n 0 5532.25n {vddl} 5937.5n {vddl} 5938.5n 0
+ 6531.25n 0 6532.25n {vddl} 6937.5n {vddl} 6938.5n 0)
vsmp smp_logic 0 pwl(0 0 31.25n 0 32.25n {vddl} 468.75n {vddl} 469.75n 0
+ 1031.25n 0 1032.25n {vddl} 1468.75n {vddl} 1469.75n 0
+ 2031.25n 0 2032.25n {vddl} 2468.75n {vddl} 2469.75n 0
+ 3031.25n 0 3032.25n {vddl} 3468.75n {vddl} 3469.75n 0
+ 5531.25n 0 5532.25n {vddl} 5968.75n {vddl} 5969.75n 0
+ 6531.25n 0 6532.25n {vddl} 6968.75n {vddl} 6969.75n 0)
vrst rst_logic 0 pwl(0 0 31.25n 0 32.25n {vddl} 468.75n {vddl} 469.75n 0
+ 1031.25n 0 1032.25n {vddl} 1468.75n {vddl} 1469.75n 0
+ 2031.25n 0 2032.25n {vddl} 2468.75n {vddl} 2469.75n 0
+ 3031.25n 0 3032.25n {vddl} 3468.75n {vddl} 3469.75n 0
+ 5531.25n 0 5532.25n {vddl} 5968.75n {vddl} 5969.75n 0
+ 6531.25n 0 6532.25n {vddl} 6968.75n {vddl} 6969.75n 0)
vrd rd_logic 0 pwl(0 0 500n 0 501n {vddl} 1000n {vddl} 1001n 0
+ 1500n 0 1501n {vddl} 2000n {vddl} 2001n 0
+ 2500n 0 2501n {vddl} 3000n {vddl} 3001n 0
+ 3500n 0 3501n {vddl} 5500n {vddl} 5501n 0
+ 6000n 0 6001n {vddl} 6500n {vddl} 6501n 0
+ 7000n 0 7001n {vddl} 9000n {vddl} 9001n 0)
vtm tm_logic 0 dc 0

* step up for the period at 2 us, step down for the period at 5.5 us
vsource source 0 pwl(0 0.3 2u 0.3 2.001u 1.5 5.5u 1.5 5.501u 0.3)

.include measure_settling.spice

* output waveform for the datasheet's plot
.control
wrdata settling_out.txt v(out)
.endc

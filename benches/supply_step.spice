densh hold against a 100 mV step of vdd, beside an unstepped copy

* both channels share the source and the sequencer's phases; each has its own loads and drivers
xdut vin bus vref ibias out tbus az smp rst rd tm vdd_step vddl 0 densh
xref vin_ref bus_ref vref ibias_ref out_ref tbus_ref az_ref smp_ref rst_ref rd_ref tm_ref vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

* a fall of 100 mV, or a rise where a fall would leave the 2.7 V supply range
* the step comes 250 ns into each hold; the supply returns 50 ns into the next track
.param step={vdd < 3 ? 0.1 : -0.1}
vvdd_step vdd_step 0 pwl(0 {vdd} 1.75u {vdd} 1.76u {vdd+step} 2.05u {vdd+step} 2.06u {vdd}
+ 2.75u {vdd} 2.76u {vdd+step})
ibench_ref vdd ibias_ref dc 10u

* 1.5 V held in the period at 1 us, 0.3 V in the period at 2 us
vsource source 0 pwl(0 1.5 1.6u 1.5 1.601u 0.3)

rsource_ref source vin_ref 1k
cin_ref vin_ref 0 1p
cp_ref bus_ref 0 1p
cadc_ref out_ref 0 2p
ctest_ref tbus_ref 0 10p
xdrive_az_ref az_ref az_logic vddl 0 sg13g2_buf_1
xdrive_smp_ref smp_ref smp_logic vddl 0 sg13g2_buf_1
xdrive_rst_ref rst_ref rst_logic vddl 0 sg13g2_buf_1
xdrive_rd_ref rd_ref rd_logic vddl 0 sg13g2_buf_1
xdrive_tm_ref tm_ref tm_logic vddl 0 sg13g2_buf_1
.ic v(xref.xcore.x)={vref} v(xref.xcore.y)={vref} v(bus_ref)={vref} v(tbus_ref)={vref}

.include measure_supply_step.spice

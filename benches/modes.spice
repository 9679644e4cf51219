densh mode change and observe mode with the sequencer, beside a copy in normal mode

* both channels share the source; the copy has its own loads and drivers and stays in normal mode
xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
xref vin_ref bus_ref vref ibias_ref out_ref tbus_ref az_ref smp_ref rst_ref rd_ref tm_ref vdd vddl 0 densh
.include ../spice/densh.spice
.include channel_fixture.spice
.include sequencer_fixture.spice

* observe is asserted at 2.95 us, while ready is high in the period at 2 us
.param observe_level=1 mode_at=2.95u

* inputs alternate across the range, so the test bus always holds a value far from the next one
vsource source 0 pwl(0 0.9 0.6u 0.9 0.601u 0.9 1.6u 0.9 1.601u 1.5 2.6u 1.5 2.601u 0.3 3.6u 0.3 3.601u 1.5 4.6u 1.5 4.601u 0.3 5.6u 0.3 5.601u 1.5)

* copy in normal mode
ibench_ref vdd ibias_ref dc 10u
rsource_ref source vin_ref 1k
cin_ref vin_ref 0 1p
cp_ref bus_ref 0 1p
cadc_ref out_ref 0 2p
ctest_ref tbus_ref 0 10p
.ic v(xref.xcore.x)={vref} v(xref.xcore.y)={vref} v(bus_ref)={vref} v(tbus_ref)={vref}

* the sequencer's normal-mode phases, 2.8 ns late for the delay of its bridges, so that both holds
* start and end together (the measurement prints the skew as hold_skew_ns)
vaz_ref az_ref_logic 0 pulse(0 {vddl} 34.05n 1n 1n 405.25n 1u)
vsmp_ref smp_ref_logic 0 pulse(0 {vddl} 34.05n 1n 1n 436.5n 1u)
vrst_ref rst_ref_logic 0 pulse(0 {vddl} 34.05n 1n 1n 436.5n 1u)
vrd_ref rd_ref_logic 0 pulse(0 {vddl} 502.8n 1n 1n 499n 1u)
vtm_ref tm_ref_logic 0 dc 0
xdrive_az_ref az_ref az_ref_logic vddl 0 sg13g2_buf_1
xdrive_smp_ref smp_ref smp_ref_logic vddl 0 sg13g2_buf_1
xdrive_rst_ref rst_ref rst_ref_logic vddl 0 sg13g2_buf_1
xdrive_rd_ref rd_ref rd_ref_logic vddl 0 sg13g2_buf_1
xdrive_tm_ref tm_ref tm_ref_logic vddl 0 sg13g2_buf_1

.include measure_modes.spice

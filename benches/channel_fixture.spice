* bench source, loads and phase drivers around the channel

.param vdd=3.3 vddl=1.2 vref=0.9

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref 0 {vref}
ibench vdd ibias dc 10u

* mux source and its parasitic
rsource source vin 1k
cin vin 0 1p

* mux bus, adc input and test bus
cp bus 0 1p
cadc out 0 2p
ctest tbus 0 10p

* phase drivers on the logic supply
xdrive_az az az_logic vddl 0 sg13g2_buf_1
xdrive_smp smp smp_logic vddl 0 sg13g2_buf_1
xdrive_rst rst rst_logic vddl 0 sg13g2_buf_1
xdrive_rd rd rd_logic vddl 0 sg13g2_buf_1
xdrive_tm tm tm_logic vddl 0 sg13g2_buf_1

* nodes that no switch defines at the operating point, where every phase is still low
.ic v(xdut.xcore.x)={vref} v(xdut.xcore.y)=1.5 v(bus)={vref}

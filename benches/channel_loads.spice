* mux source impedance, loads and phase drivers around the channel, shared by the fixture and the start-up bench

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

rd pmos gate absent
vvdd vdd 0 3.3
vvin vin 0 0.9
vout out 0 0.9
xdut fake_channel

.subckt fake_channel
xcore fake_core
.ends fake_channel

.subckt fake_core
vaz xswitches_az_n 0 pwl(0 3.3 2.44u 3.3 2.441u 0 3.012u 0 3.013u 3.3)
vsmp_n xswitches_smp_n 0 pwl(0 3.3 2.46u 3.3 2.461u 0 3.012u 0 3.013u 3.3)
vsmp_p xswitches_smp_p 0 pwl(0 0 2.46u 0 2.461u 3.3 3.012u 3.3 3.013u 0)
vrst xswitches_rst_n 0 pwl(0 3.3 2.46u 3.3 2.461u 0 3.012u 0 3.013u 3.3)
vrd_n xswitches_rd_n 0 pwl(0 0 2.475u 0 2.476u 3.3 3u 3.3 3.001u 0)
.ends fake_core

.include ../../benches/measure_channel.spice
.include ../../benches/measure_nonoverlap.spice
.end

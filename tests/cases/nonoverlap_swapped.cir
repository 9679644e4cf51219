switch gate edges with gaps of 12 ns before smp and rst open, 15 ns before rd closes and 20 ns before track
vvdd vdd 0 3.3
vvin vin 0 0.9
vout out 0 0.9
xdut fake_channel

.subckt fake_channel
xcore fake_core
.ends fake_channel

.subckt fake_core
vaz xswitches_az_n 0 pwl(0 3.3 2.448u 3.3 2.449u 0 3.02u 0 3.021u 3.3)
vsmp_n xswitches_smp_n 0 pwl(0 3.3 2.46u 3.3 2.461u 0 3.02u 0 3.021u 3.3)
vsmp_p xswitches_smp_p 0 pwl(0 0 2.46u 0 2.461u 3.3 3.02u 3.3 3.021u 0)
vrst xswitches_rst_n 0 pwl(0 3.3 2.46u 3.3 2.461u 0 3.02u 0 3.021u 3.3)
vrd_n xswitches_rd_n 0 pwl(0 0 2.475u 0 2.476u 3.3 3u 3.3 3.001u 0)
vrd_p xswitches_rd_p 0 pwl(0 3.3 2.475u 3.3 2.476u 0 3u 0 3.001u 3.3)
.ends fake_core

.include ../../benches/measure_channel.spice
.include ../../benches/measure_nonoverlap.spice
.end

start-up with the held output absent
vvdd vdd 0 pwl(0 0 2u 3.3)
vvin vin 0 pwl(0 0 2u 1.5)
xdut fake_channel

.subckt fake_channel
xcore fake_core
xtestmux fake_testmux
.ends fake_channel

.subckt fake_core
* vddl is valid from 4 us, reset is held until 6.05 us
vsmp_n xswitches_smp_n 0 pwl(0 0 3.5u 0 3.6u 3.3)
vsmp_p xswitches_smp_p 0 pwl(0 0 2u 3.3 3.5u 3.3 3.6u 0)
vrst xswitches_rst_n 0 pwl(0 0 3.5u 0 3.6u 3.3)
vaz xswitches_az_n 0 pwl(0 0 3.5u 0 3.6u 3.3)
vrd_n xswitches_rd_n 0 0
vrd_p xswitches_rd_p 0 pwl(0 0 2u 3.3)
.ends fake_core

.subckt fake_testmux
vgate_n gate_n 0 0
vgate_p gate_p 0 pwl(0 0 2u 3.3)
.ends fake_testmux


.include ../../benches/measure_startup.spice
.end

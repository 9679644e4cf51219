out 0.3 mV low in the first hold and 0.45 mV high in the second, of which the bus 0.1 mV low and 0.6 mV high; y 2 mV and 3 mV up, x - y 1 mV down and 0.6 mV up
vout out 0 pwl(0 0.9 1.5u 0.9 1.501u 1.4997 2.5u 1.4997 2.501u 0.30045)
vout_ref out_ref 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5 2.5u 1.5 2.501u 0.3)
vbus bus 0 pwl(0 0.9 1.5u 0.9 1.501u 1.4999 2.5u 1.4999 2.501u 0.3006)
vbus_ref bus_ref 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5 2.5u 1.5 2.501u 0.3)
xdut fake_channel_step
xref fake_channel_ref

.subckt fake_channel_step
xcore fake_core_step
.ends fake_channel_step

.subckt fake_core_step
vx x 0 pwl(0 0.9 1.5u 0.9 1.501u 1.501 2.5u 1.501 2.501u 0.3036)
vy y 0 pwl(0 0.9 1.5u 0.9 1.501u 0.902 2.5u 0.902 2.501u 0.903)
.ends fake_core_step

.subckt fake_channel_ref
xcore fake_core_ref
.ends fake_channel_ref

.subckt fake_core_ref
vx x 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5 2.5u 1.5 2.501u 0.3)
vy y 0 0.9
.ends fake_core_ref

.include ../../benches/measure_supply_step.spice
.end

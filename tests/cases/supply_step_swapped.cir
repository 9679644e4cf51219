out 0.45 mV high in the first hold and 0.3 mV low in the second, of which the bus 0.6 mV high and 0.1 mV low
vout out 0 pwl(0 0.9 1.5u 0.9 1.501u 1.50045 2.5u 1.50045 2.501u 0.2997)
vout_ref out_ref 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5 2.5u 1.5 2.501u 0.3)
vbus bus 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5006 2.5u 1.5006 2.501u 0.2999)
vbus_ref bus_ref 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5 2.5u 1.5 2.501u 0.3)
xdut fake_channel_step
xref fake_channel_ref

.subckt fake_channel_step
xcore fake_core_step
.ends fake_channel_step

.subckt fake_core_step
vx x 0 pwl(0 0.9 1.5u 0.9 1.501u 1.5036 2.5u 1.5036 2.501u 0.301)
vy y 0 pwl(0 0.9 1.5u 0.9 1.501u 0.903 2.5u 0.903 2.501u 0.902)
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

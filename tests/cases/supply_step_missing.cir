the stepped core has no y waveform and its out sits at 0.9 V, which must fail
vout out 0 0.9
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

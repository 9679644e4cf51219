the same amplifier with its two sides and slew currents swapped, on 2.9 V, whose trip point sits 1.5 mV lower on a supply 0.1 V higher
vsup_amp vdd_amp 0 2.9
ramp vdd_amp 0 66k
vsup_bias vdd_bias 0 2.9
rbias vdd_bias 0 330k

* z rises by up to 1.2 V above the trip point and falls by up to 0.8 V below it
* the trip point follows the supply
btrip trip 0 v = 2 - 0.015 * (v(vdd_amp) - 2.9)
bamp z 0 v = v(y) < v(trip) ? v(trip) + 1.2 * tanh(3000 * (v(trip) - v(y)) / 1.2) : v(trip) - 0.8 * tanh(3000 * (v(y) - v(trip)) / 0.8)
cinput y 0 20f
lservo z hold 1e9
chold hold 0 1e3
voffset y hold dc 0 ac 1
cshort z 0 1e-18
.nodeset v(z)=2 v(hold)=2 v(y)=2

bdiode d 0 i = 5e-4 * (v(d) - 2) + -2e-4 * (v(d) - 2) * (v(d) - 2)
vdiode d 0 dc 0 ac 1

.include ../../benches/measure_amp_dc.spice
.end

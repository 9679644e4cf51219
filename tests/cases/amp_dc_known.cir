asymmetric tanh amplifier of 3000 about a 2 V trip point, 20 fF input, a 2 kOhm diode that sources 200 uA and sinks 300 uA, 30 mV/V against the supply (3 mV up for 0.1 V down)
vsup_amp vdd_amp 0 3.3
ramp vdd_amp 0 66k
vsup_bias vdd_bias 0 3.3
rbias vdd_bias 0 330k

* z rises by up to 0.8 V above the trip point and falls by up to 1.2 V below it
* the trip point follows the supply
btrip trip 0 v = 2 + 0.03 * (3.3 - v(vdd_amp))
bamp z 0 v = v(y) < v(trip) ? v(trip) + 0.8 * tanh(3000 * (v(trip) - v(y)) / 0.8) : v(trip) - 1.2 * tanh(3000 * (v(y) - v(trip)) / 1.2)
cinput y 0 20f
lservo z hold 1e9
chold hold 0 1e3
voffset y hold dc 0 ac 1
cshort z 0 1e-18
.nodeset v(z)=2 v(hold)=2 v(y)=2

bdiode d 0 i = 5e-4 * (v(d) - 2) + 2e-4 * (v(d) - 2) * (v(d) - 2)
vdiode d 0 dc 0 ac 1

.include ../../benches/measure_amp_dc.spice
.end

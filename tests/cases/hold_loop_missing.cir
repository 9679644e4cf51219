rd-open loop output absent
vya_c ya_c 0 dc 0 ac 1
xloop_c ya_c y_c two_pole second=10meg
vya_o ya_o 0 dc 0 ac 1
rya_o ya_o 0 1k

* inverting gain of 1000 behind two buffered rc poles
.subckt two_pole in out second=10meg
egain amplified 0 in 0 -1000
rfirst amplified first 1k
cfirst first 0 {1 / (6.283185307 * 1k * 10k)}
ebuffer buffered 0 first 0 1
rsecond buffered out 1k
csecond out 0 {1 / (6.283185307 * 1k * second)}
.ends two_pole

.include ../../benches/measure_hold_loop.spice
.end

two-pole 60 dB loops, the worst margin on the first load copy and the second bus copy, common-mode gains of -60, -40 and -60 dB, 100 uA
vdd vdd 0 3.3
vbuf vdd vdd_buf 0
rbuf vdd_buf 0 33k

vinj_load1 inm_load1 0 dc 0 ac 1
xload1 inm_load1 out_load1 two_pole second=10meg
vinj_load2 inm_load2 0 dc 0 ac 1
xload2 inm_load2 out_load2 two_pole second=30meg
vinj_load3 inm_load3 0 dc 0 ac 1
xload3 inm_load3 out_load3 two_pole second=30meg
vinj_bus1 inm_bus1 0 dc 0 ac 1
xbus1 inm_bus1 out_bus1 two_pole second=30meg
vinj_bus2 inm_bus2 0 dc 0 ac 1
xbus2 inm_bus2 out_bus2 two_pole second=10meg
vinj_bus3 inm_bus3 0 dc 0 ac 1
xbus3 inm_bus3 out_bus3 two_pole second=30meg

vcm cm 0 dc 0 ac 1
ecm1 out_cm1 0 cm 0 0.001
ecm2 out_cm2 0 cm 0 0.01
ecm3 out_cm3 0 cm 0 0.001

* inverting gain of 1000 behind two buffered rc poles
.subckt two_pole in out second=10meg
egain amplified 0 in 0 -1000
rfirst amplified first 1k
cfirst first 0 {1 / (6.283185307 * 1k * 10k)}
ebuffer buffered 0 first 0 1
rsecond buffered out 1k
csecond out 0 {1 / (6.283185307 * 1k * second)}
.ends two_pole

.include ../../benches/measure_buffer_ac.spice
.end

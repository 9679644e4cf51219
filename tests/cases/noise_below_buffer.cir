the held copy carries less noise at out than the buffer alone, which cannot be and must fail
vsource_t source_t 0 dc 0 ac 1
rx source_t x_t 1k
cx x_t 0 1p
ry 0 y_t 1k
cy y_t 0 2p
vsource_h source_h 0 dc 0 ac 1
rbus source_h out_h 1k
cbus out_h 0 4p
vheld held 0 dc 0 ac 1
rheld held out_b 1k
cout out_b 0 2p
vresistor resistor 0 dc 0 ac 1
rrppd resistor rppd_c 1k
crppd rppd_c 0 2p
rrhigh resistor rhigh_c 1k
crhigh rhigh_c 0 0.5p
rideal resistor ideal_c 1k
cideal ideal_c 0 1p
.include ../../benches/measure_noise.spice
.end

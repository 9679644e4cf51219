settling errors of 0.7 mV after the rising step and 0.3 mV after the falling one
vout out 0 pwl(0 0.3 2.9u 0.3 2.901u 1.5007 3.1u 1.5007 3.101u 1.5 6.4u 1.5 6.401u 0.2997 6.6u 0.2997 6.601u 0.3 9u 0.3)
.include ../../benches/measure_settling.spice
.end

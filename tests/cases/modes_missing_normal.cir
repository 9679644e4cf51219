normal-mode copy absent
vvin vin 0 pwl(0 0.9 1.6u 0.9 1.601u 1.5 2.6u 1.5 2.601u 0.3 3.6u 0.3 3.601u 1.5 4.6u 1.5 4.601u 0.3 5.6u 0.3 5.601u 1.5)
vout out 0 pwl(0 0.9 2.5u 0.9 2.501u 1.5001 3.5u 1.5001 3.501u 0.3 4.5u 0.3 4.501u 1.5002 4.95u 1.5002 4.951u 1.5 5.5u 1.5 5.501u 0.3004 6u 0.3004)
vready ready 0 pwl(0 0 4.9375u 0 4.938u 1.2 5u 1.2 5.001u 0)
vtbus tbus 0 0.9
vvddl vddl 0 1.2
vaz az 0 pulse(1.2 0 0.4375u 1n 1n 0.5935u 1u)
vaz_ref az_ref 0 pulse(1.2 0 0.4375u 1n 1n 0.5935u 1u)
vrd rd 0 pulse(0 1.2 0.5u 1n 1n 0.498u 1u)
vrd_ref rd_ref 0 pulse(0 1.2 0.5u 1n 1n 0.498u 1u)
.include ../../benches/measure_modes.spice
.end

observe periods with 0.4 mV and 0.2 mV errors at ready, the mode-change period 0.1 mV, ready high in the first observe period
vvin vin 0 pwl(0 0.9 1.6u 0.9 1.601u 1.5 2.6u 1.5 2.601u 0.3 3.6u 0.3 3.601u 1.5 4.6u 1.5 4.601u 0.3 5.6u 0.3 5.601u 1.5)
vout out 0 pwl(0 0.9 2.5u 0.9 2.501u 1.5001 3.5u 1.5001 3.501u 0.3 4.5u 0.3 4.501u 1.5004 4.95u 1.5004 4.951u 1.5 5.5u 1.5 5.501u 0.3002 6u 0.3002)
vready ready 0 pwl(0 0 3.9375u 0 3.938u 1.2 4u 1.2 4.001u 0 4.9375u 0 4.938u 1.2 5u 1.2 5.001u 0)
vtbus tbus 0 0.9
.include ../../benches/measure_modes.spice
.end

held-value errors of -2 mV and 5 mV in periods 1 and 3
vvin vin 0 pwl(0 0.9 1u 0.9 1.001u 0.3 2u 0.3 2.001u 1.5 3u 1.5 3.001u 0.9 4u 0.9 4.001u 0.3)
vout out 0 pwl(0 0.9 1.5u 0.9 1.501u 0.298 2.5u 0.298 2.501u 1.5 3.5u 1.5 3.501u 0.905 4.5u 0.905 4.501u 0.3)
.include ../../benches/measure_channel.spice
.end

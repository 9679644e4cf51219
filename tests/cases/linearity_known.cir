held line of slope 1.004 with 3 mV offset at 0.9 V and a 0.4 mV bow at 0.9 V
vvin vin 0 pwl(0 0.3 2u 0.3 2.001u 0.5 3u 0.5 3.001u 0.7 4u 0.7 4.001u 0.9 5u 0.9 5.001u 1.1 6u 1.1 6.001u 1.3 7u 1.3 7.001u 1.5)
vout out 0 pwl(0 0 1.5u 0 1.501u 0.3006 2.5u 0.3006 2.501u 0.5014 3.5u 0.5014 3.501u 0.7022 4.5u 0.7022 4.501u 0.9034 5.5u 0.9034 5.501u 1.1038 6.5u 1.1038 6.501u 1.3046 7.5u 1.3046 7.501u 1.5054)
.include ../../benches/measure_linearity.spice
.end

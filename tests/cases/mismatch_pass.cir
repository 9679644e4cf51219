three held values with 0.2 percent gain error and 6 mV pedestal
vvin vin 0 pwl(0 0.9 1u 0.9 1.001u 0.3 2u 0.3 2.001u 0.9 3u 0.9 3.001u 1.5)
vout out 0 pwl(0 0.9 1.5u 0.9 1.501u 0.3048 2.5u 0.3048 2.501u 0.906 3.5u 0.906 3.501u 1.5072)
.include ../../benches/measure_mismatch.spice
.end

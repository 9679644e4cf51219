three held values with 0.6 percent gain error and no pedestal
vvin vin 0 pwl(0 0.9 1u 0.9 1.001u 0.3 2u 0.3 2.001u 0.9 3u 0.9 3.001u 1.5)
vout out 0 pwl(0 0.9 1.5u 0.9 1.501u 0.2964 2.5u 0.2964 2.501u 0.9 3.5u 0.9 3.501u 1.5036)
.include ../../benches/measure_mismatch.spice
.end

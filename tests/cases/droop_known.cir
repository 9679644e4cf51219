droop of 1 mV on the low hold and 3 mV on the high hold, each over 32 us
vout out 0 pwl(0 0.3 2.25u 0.3 33.49u 0.29902375 34u 1.5 34.75u 1.5 65.99u 1.49707125 66.1u 1.49707125)
.include ../../benches/measure_droop.spice
.end

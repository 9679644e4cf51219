held output present but the input waveform absent
vout out 0 pwl(0 0.3 8u 1.5)
rload out 0 1k
.include ../../benches/measure_linearity.spice
.end

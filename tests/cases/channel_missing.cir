output waveform absent
vvin vin 0 pwl(0 0.9 1u 0.9 1.001u 0.3 2u 0.3 2.001u 1.5 3u 1.5 3.001u 0.9 4u 0.9 4.001u 0.3)
rload vin 0 1k
.include ../../benches/measure_channel.spice
.end

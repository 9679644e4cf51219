output node absent
vother other 0 1
rload other 0 1k
.include ../../benches/measure_droop.spice
.end

0.1 mA from each supply, 0.45 mW in all
vvdd vdd 0 3.3
vvddl vddl 0 1.2
rvdd vdd 0 33k
rvddl vddl 0 12k
.include ../../benches/measure_power.spice
.end

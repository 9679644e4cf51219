* densh_testmux: switch from the buffer output to the chip test bus

.subckt densh_testmux out tbus tm vdd vddl vss

xshift tm gate_n gate_p vdd vddl vss densh_lvlshift

* transmission gate
* small on purpose, since 1 to 3.5 kOhm isolates the 10 pF bus from the buffer and still settles it in a few hundred ns
xpass_n tbus gate_n out vss sg13_hv_nmos w=2u l=0.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* wider than the nmos, which is weak near 1.5 V on slow_cold
xpass_p tbus gate_p out vdd sg13_hv_pmos w=6u l=0.6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* half-size dummies on the bus side
* they take back the channel charge that the gate leaves on the floating bus when tm opens,
* which the meter would otherwise read as droop, since it sits there for most of an observe period
xdummy_n tbus gate_p tbus vss sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdummy_p tbus gate_n tbus vdd sg13_hv_pmos w=3u l=0.6u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends densh_testmux

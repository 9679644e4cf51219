* densh_buffer: output buffer to the ADC

.subckt densh_buffer inp inm out vbn vbp vbpc vdd vss

* tail, 4 units of the vbp reference (40 uA)
xtail tail vbp vdd vdd sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* input pair
* wide and weakly inverted, which leaves the tail 0.35 V at a 1.5 V input on slow_cold
* 80 um2 each for offset
* n-wells on the common source, which keeps body effect out of the headroom
xinp first inp tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
xinm mirror inm tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* mirror load, wide for a low vgs so the pair stays saturated at 0.3 V in
xmirror mirror mirror vss vss sg13_hv_nmos w=96u l=2u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
xfirst first mirror vss vss sg13_hv_nmos w=96u l=2u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u

* output stage, about 60 uA at rest
* short and wide, so both devices stay weakly inverted with little gate capacitance; the driver
* width puts first at the mirror voltage, which keeps the pair symmetric at a 0.3 V input
xdrive out first vss vss sg13_hv_nmos w=144u l=1u ng=24 as=29.16p ad=27.36p ps=165.72u pd=153.12u
* the load mirrors 10 x the current that the class-ab pair draws from pg
xload out pg vdd vdd sg13_hv_pmos w=120u l=1u ng=20 as=24.6p ad=22.8p ps=140.2u pd=127.6u
xload_diode pg pg vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* class-ab pair between pg and first
* no capacitor and no resistor at pg, so its gate voltage follows first within a few ns
xcontrol_n pg gate_n first vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcontrol_p first gate_p pg pg sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* a copy of the diode current into the mirror diode takes the pair current back out of first
xreturn mirror pg vdd vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* translinear references, 1.25 uA each
* a driver slice under a copy of control_n sets gate_n, and a load slice under a device at the
* current density of control_p sets gate_p, so the two loops hold the output current at every input
xstack_n_source gate_n vbp vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xstack_n_shift gate_n gate_n stack_n vss sg13_hv_nmos w=0.65u l=2u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u
xstack_n_diode stack_n stack_n vss vss sg13_hv_nmos w=3.6u l=1u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
xstack_p_sink gate_p vbn vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstack_p_shift gate_p gate_p stack_p stack_p sg13_hv_pmos w=15u l=2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
xstack_p_diode stack_p stack_p vdd vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* miller compensation
* about 4.2 kOhm, well above 1/gm of the output stage: the zero sits in the left half-plane near
* the output pole
xzero first comp vss rppd w=1u l=16u
* about 1.6 pF: with the test bus on out the loop still settles within the 187 ns before ready
xcomp comp out cap_cmim w=33u l=33u

.ends densh_buffer

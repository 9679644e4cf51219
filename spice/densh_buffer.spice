* densh_buffer: output buffer to the ADC

.subckt densh_buffer inp inm out vbn vbp vbpc vdd vss

* tail, 4 units of the vbp reference (40 uA)
xtail tail vbp vdd vdd sg13_hv_pmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* input pair
* wide and weakly inverted, which leaves the tail 0.35 V at a 1.5 V input on slow_cold
* 80 um2 each for offset
* n-wells on the common source, which keeps body effect out of the headroom
xinp first inp tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xinm mirror inm tail tail sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* mirror load, wide for a low vgs so the pair stays saturated at 0.3 V in
xmirror mirror mirror vss vss sg13_hv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xfirst first mirror vss vss sg13_hv_nmos w=48u l=2u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* output stage
* driver at the mirror current density (3 x for 60 uA), no systematic offset
xdrive out first vss vss sg13_hv_nmos w=144u l=2u ng=24 as=29.16p ad=27.36p ps=165.7u pd=153.1u
* 6 units of the vbp reference (60 uA) at rest; its gate pg follows first for fast edges
xload out pg vdd vdd sg13_hv_pmos w=72u l=2u ng=6 as=17.28p ad=13.68p ps=98.88u pd=74.28u

* miller compensation
* about 4.2 kOhm, well above 1/gm of the driver: the zero sits in the left half-plane near
* the output pole and gives back the phase that the smaller Cc costs
xzero first comp vss rppd w=1u l=16u
* about 1.9 pF: a unity-gain frequency near 26 MHz, so out recovers from closing onto a
* test bus held at the other end of the range within the 187 ns before ready; a larger
* Cc would lower the noise but leave out ringing at ready
xcomp comp out cap_cmim w=36u l=36u

* class-AB drive of the load through a quasi-floating gate
* about 2 pF, 6 x the load's gate capacitance, so about 85 % of a fall of first reaches pg
* and the load sources far more than 60 uA while out slews up into a test bus held low
xbat first pg cap_cmim w=36u l=36u
* about 220 kOhm (160 sq of rhigh): pg rests at vbp, and the 0.4 us time constant keeps the boost
* through a 50 ns edge while pg returns within a few us after power-up
xpg vbp pg vss rhigh w=0.5u l=80u

.ends densh_buffer

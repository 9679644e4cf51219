* densh_amp: current-mirror cascode inverting hold amplifier, trip point on vref

.subckt densh_amp y z vref vbp vbpc vdd vss

* tail, about 30 uA, cascoded so that vdd barely moves it
xtail tail_c vbp vdd vdd sg13_hv_pmos w=34u l=2u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
xtail_cas tail vbpc tail_c vdd sg13_hv_pmos w=34u l=1u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u

* input pair, common centroid, n-wells on the tail
* each side's current is mirrored three times to z, so 15 uA and 16 um give 1/gm of the
* amplifier below 2.5 kOhm at slow_cold with about 15 fF at y
xin_y_1 left y tail tail sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xin_ref_1 right vref tail tail sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xin_ref_2 right vref tail tail sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xin_y_2 left y tail tail sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* nmos mirrors at about 0.5 uA a square, 15u/1.5u fingers
* weakly inverted, so the sink saturates near 0.15 V at fast_hot; the cascodes keep every
* mirror device at the same drain voltage, which keeps vdd out of the mirror ratios
xleft left_s left vss vss sg13_hv_nmos w=45u l=1.5u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u
xright right_s right vss vss sg13_hv_nmos w=45u l=1.5u ng=3 as=10.8p ad=10.8p ps=61.44u pd=61.44u
xcross cross_s left vss vss sg13_hv_nmos w=22.5u l=1.5u ng=2 as=7.65p ad=4.275p ps=46.36u pd=23.26u
xsink sink_s right vss vss sg13_hv_nmos w=135u l=1.5u ng=9 as=27.9p ad=27.9p ps=153.7u pd=153.7u

* nmos cascodes at one density, wide for a small saturation voltage at z = vref - 0.5 V
xleft_cas left cascode_gate left_s vss sg13_hv_nmos w=132u l=1.5u ng=6 as=31.68p ad=25.08p ps=178.9u pd=134.3u
xright_cas right cascode_gate right_s vss sg13_hv_nmos w=132u l=1.5u ng=6 as=31.68p ad=25.08p ps=178.9u pd=134.3u
xcross_cas turn cascode_gate cross_s vss sg13_hv_nmos w=66u l=1.5u ng=3 as=15.84p ad=15.84p ps=89.44u pd=89.44u
xsink_cas z cascode_gate sink_s vss sg13_hv_nmos w=396u l=1.5u ng=18 as=81.84p ad=75.24p ps=447.4u pd=402.8u

* pmos turn-around, 1 to 6, at the densities of the vbp reference
* short, so that the turn node stays well above the loop's unity-gain frequency
xturn turn_c turn vdd vdd sg13_hv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xturn_cas turn vbpc turn_c vdd sg13_hv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xsource source_c turn vdd vdd sg13_hv_pmos w=27u l=1u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u
xsource_cas z vbpc source_c vdd sg13_hv_pmos w=54u l=1u ng=6 as=12.96p ad=10.26p ps=74.88u pd=56.28u

* cascode gate, 2.5 uA a branch
* a replica cascode over a replica sink at 70 % of its saturation current, which keeps the
* mirrors just saturated as their saturation voltage moves with temperature
xsink_gate_src sink_gate_c vbp vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_gate_cas sink_gate vbpc sink_gate_c vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsink_gate_diode sink_gate sink_gate vss vss sg13_hv_nmos w=7.5u l=1.5u ng=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
xcascode_gate_src cascode_gate_c vbp vdd vdd sg13_hv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcascode_gate_cas cascode_gate vbpc cascode_gate_c vdd sg13_hv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcascode_gate_diode cascode_gate cascode_gate replica vss sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xreplica replica sink_gate vss vss sg13_hv_nmos w=10.5u l=1.5u ng=1 as=3.57p ad=3.57p ps=22.68u pd=22.68u

* load on z, about 4 pF, which sets the Miller loop's unity-gain frequency below the
* mirror poles with rd open, where z drives little more than its own wiring
xcomp z vss cap_cmim w=51.6u l=51.6u
.ends densh_amp

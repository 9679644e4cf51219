* densh_amp: cascode inverting hold amplifier

.subckt densh_amp y z vbn vbnc vbp vbpc vdd vss

* gain device, source at vdd
* l=0.7u keeps vsg near 1 V at ff so z has room above the trip point
xpin a y vdd vdd sg13_hv_pmos w=8u l=0.7u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pmos cascode, 10 units at 5 uA each
xpcas z vbpc a vdd sg13_hv_pmos w=120u l=1u ng=10 as=26.4p ad=22.8p ps=148.4u pd=123.8u

* nmos cascode, 20 units at 2.5 uA each
xncas z vbnc c vss sg13_hv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* nmos input, in triode above the tail
* it cuts the tail off when y falls so that the full pmos current charges z
xnin c y tail vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 5 units for 50 uA
xntail tail vbn vss vss sg13_hv_nmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
.ends densh_amp

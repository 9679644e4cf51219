* densh_bias: wide-swing cascode bias lines from the 10 uA bench current

.subckt densh_bias ibias vbn vbnc vbp vbpc vdd vss

* nmos reference, unit source under a unit cascode
xnref_cas ibias vbnc nref vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnref nref ibias vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the vbn line is tapped from the reference gate through an always-on device, because ibias and vbn are separate ports and no dc current flows in the tap
xvbn_tap ibias vdd vbn vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos reference
* the sink has no cascode so that every branch starts from vbn alone
xpref_sink vbp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpref pref vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xpref_cas vbp vbpc pref vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* vbnc generator, 5 uA
* long diode puts a unit cascode source 0.15 V above the unit vdsat
xvbnc_src vbnc vbp vdd vdd sg13_hv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xvbnc_diode vbnc vbnc vss vss sg13_hv_nmos w=1u l=5.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbpc generator, 5 uA
* long diode, same margin on the pmos side
xvbpc_sink vbpc vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvbpc_diode vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=1.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends densh_bias

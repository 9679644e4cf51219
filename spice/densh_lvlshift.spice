* densh_lvlshift: 1.2 v to vdd level shifter for the switch gates

.subckt densh_lvlshift in out outb vdd vddl vss

* input inverter on vddl, small
xinv_n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_p inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-down pair, wide to win at vddl 1.08 v
xpd_set n1 in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpd_reset n2 inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cross-coupled loads, weak and long so the pair wins
xload_1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* small keeper, pulls n2 low once n1 is high
xkeep n2 n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* without vddl both pull-downs are off, so this pull raises n1 and the keeper opens the switch.
* with vddl present the diode leaves it little gate drive, about 0.16 uA while n1 is held low.
xpull_diode pull pull vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpull n1 vddl pull vdd sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* out follows n2, sized for the smp gates
xout_a_n out_a n2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_a_p out_a n2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_n out out_a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_p out out_a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* outb follows n1, same sizes
xoutb_a_n outb_a n1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutb_a_p outb_a n1 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutb_n outb outb_a vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoutb_p outb outb_a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends densh_lvlshift

* densh_switches: track, reset, auto-zero and readout switches with their level shifters

.subckt densh_switches vin x y z bus vref az smp rst rd vdd vddl vss

xls_smp smp smp_n smp_p vdd vddl vss densh_lvlshift
xls_rd rd rd_n rd_p vdd vddl vss densh_lvlshift
xls_rst rst rst_n rst_p vdd vddl vss densh_lvlshift
xls_az az az_n az_p vdd vddl vss densh_lvlshift

* smp, below 200 ohm up to 1.5 v at slow cold, mostly nmos
xsmp_n x smp_n vin vss sg13_hv_nmos w=56u l=0.45u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
xsmp_p x smp_p vin vdd sg13_hv_pmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* rd, a few hundred ohm is plenty for 1 pF
xrd_n x rd_n bus vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrd_p x rd_p bus vdd sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* rst, resets the bus within a few ns
xrst bus rst_n vref vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* az, one small nmos with 1.8 V of drive at the 0.9 V trip point
* no pmos half and no dummy: an n-well or a dummy gate held at vdd through the hold would
* couple supply steps into y, and the charge that az leaves is the same for every input
xaz y az_n z vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends densh_switches

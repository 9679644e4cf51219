* densh_core: hold core, the part that is drawn

.subckt densh_core vin bus vref ibias az smp rst rd vbn vbp vbpc vdd vddl vss
xswitches vin x y z bus vref az smp rst rd vdd vddl vss densh_switches
xamp y z vbn vbnc vbp vbpc vdd vss densh_amp
xcaps x y z vss densh_caparray
xbias ibias vbn vbnc vbp vbpc vdd vss densh_bias

* wire loads until the core is drawn
* x runs from the switches over the array, y is shielded and short, z crosses the array
xwire_x x vss cparasitic c=20f
xwire_y y vss cparasitic c=4f
xwire_z z vss cparasitic c=15f
xwire_bus bus vss cparasitic c=10f
.ends densh_core

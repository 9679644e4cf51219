* densh_core: hold core, the part that is drawn

.subckt densh_core vin bus vref ibias az smp rst rd vbn vbp vbpc vdd vddl vss
xswitches vin x y z bus vref az smp rst rd vdd vddl vss densh_switches
xamp y z vref vbp vbpc vdd vss densh_amp
xcaps x y z vss densh_caparray
xbias ibias vbn vbnc vbp vbpc vdd vss densh_bias

.ends densh_core

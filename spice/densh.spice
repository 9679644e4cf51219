* densh: sample-and-hold channel

.subckt densh vin bus vref ibias out tbus az smp rst rd tm vdd vddl vss
xcore vin bus vref ibias az smp rst rd vbn vbp vbpc vdd vddl vss densh_core
xbuffer bus out out vbn vbp vbpc vdd vss densh_buffer
xtestmux out tbus tm vdd vddl vss densh_testmux

* wire loads from the core edge to the buffer and the pad ring
xwire_bus bus vss cparasitic c=15f
xwire_out out vss cparasitic c=25f
xwire_tbus tbus vss cparasitic c=20f
.ends densh

.include densh_core.spice
.include densh_switches.spice
.include densh_lvlshift.spice
.include densh_amp.spice
.include densh_caparray.spice
.include densh_bias.spice
.include densh_buffer.spice
.include densh_testmux.spice

* densh_plain: the channel with a plain 4 pF hold in place of the Miller network, for comparison only

.subckt densh_plain vin bus vref ibias out tbus az smp rst rd tm vdd vddl vss
xcore vin bus vref ibias az smp rst rd vbn vbp vbpc vdd vddl vss densh_plaincore
xbuffer bus out out vbn vbp vbpc vdd vss densh_buffer
xtestmux out tbus tm vdd vddl vss densh_testmux
xwire_bus bus vss cparasitic c=15f
xwire_out out vss cparasitic c=25f
xwire_tbus tbus vss cparasitic c=20f
.ends densh_plain

* core with the amplifier left out and its input side parked at vref
.subckt densh_plaincore vin bus vref ibias az smp rst rd vbn vbp vbpc vdd vddl vss
xswitches vin x y vref bus vref az smp rst rd vdd vddl vss densh_switches
xbias ibias vbn vbnc vbp vbpc vdd vss densh_bias

* the same 16 units as csh1 and csh2 together, all from x to vss
xhold1 x vss cap_cmim w=12.9u l=12.9u
xhold2 x vss cap_cmim w=12.9u l=12.9u
xhold3 x vss cap_cmim w=12.9u l=12.9u
xhold4 x vss cap_cmim w=12.9u l=12.9u
xhold5 x vss cap_cmim w=12.9u l=12.9u
xhold6 x vss cap_cmim w=12.9u l=12.9u
xhold7 x vss cap_cmim w=12.9u l=12.9u
xhold8 x vss cap_cmim w=12.9u l=12.9u
xhold9 x vss cap_cmim w=12.9u l=12.9u
xhold10 x vss cap_cmim w=12.9u l=12.9u
xhold11 x vss cap_cmim w=12.9u l=12.9u
xhold12 x vss cap_cmim w=12.9u l=12.9u
xhold13 x vss cap_cmim w=12.9u l=12.9u
xhold14 x vss cap_cmim w=12.9u l=12.9u
xhold15 x vss cap_cmim w=12.9u l=12.9u
xhold16 x vss cap_cmim w=12.9u l=12.9u

* wire loads as in the channel
xwire_x x vss cparasitic c=20f
xwire_bus bus vss cparasitic c=10f
.ends densh_plaincore

.include ../spice/densh_switches.spice
.include ../spice/densh_lvlshift.spice
.include ../spice/densh_bias.spice
.include ../spice/densh_buffer.spice
.include ../spice/densh_testmux.spice

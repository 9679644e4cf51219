* amp_dc: hold amplifier gain window, current, input capacitance and diode resistance, on the schematic

.param vdd=3.3 vddl=1.2 vref=0.9

.include ../spice/densh_amp.spice
.include ../spice/densh_bias.spice

* supplies, one a block so that each current reads alone
vsup_ref vdd_ref 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_amp vdd_amp 0 {vdd}
vsup_diode vdd_diode 0 {vdd}
iref vdd_ref ibias dc 10u

xbias ibias vbn vbnc vbp vbpc vdd_bias 0 densh_bias

* amplifier under test
* the inductor closes the loop at dc only, and voffset moves z away from the trip point by its own value
xamp y z vbn vbnc vbp vbpc vdd_amp 0 densh_amp
lservo z hold 1e9
chold hold 0 1e3
voffset y hold dc 0 ac 1
cshort z 0 1e-18

* second copy as a diode, driven at its trip point
xdiode d d vbn vbnc vbp vbpc vdd_diode 0 densh_amp
vdiode d 0 dc 0 ac 1

.include measure_amp_dc.spice

.end

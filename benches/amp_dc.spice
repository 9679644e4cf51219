* amp_dc: hold amplifier gain window, current, input capacitance, diode resistance and trip point against vdd, on the schematic

.param vdd=3.3 vddl=1.2 vref=0.9

.include ../spice/densh_amp.spice
.include ../spice/densh_bias.spice

* the trip point moves by tens of microvolts, far below the default tolerance
.options reltol=1e-6

* supplies, one a block so that each current reads alone
vsup_ref vdd_ref 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vsup_amp vdd_amp 0 {vdd}
vsup_diode vdd_diode 0 {vdd}
vrefsrc vref 0 {vref}
iref vdd_ref ibias dc 10u

xbias ibias vbn vbnc vbp vbpc vdd_bias 0 densh_bias

* amplifier under test
* the inductor closes the loop at dc only, and voffset moves z away from the trip point by its own value
xamp y z vref vbp vbpc vdd_amp 0 densh_amp
lservo z hold 1e9
chold hold 0 1e3
voffset y hold dc 0 ac 1
cshort z 0 1e-18

* second copy as a diode, driven at its trip point
xdiode d d vref vbp vbpc vdd_diode 0 densh_amp
vdiode d 0 dc 0 ac 1

* the trip point against the supply is read on the same copy, with vsup_amp and vsup_bias stepped
* by 0.1 V (measure_amp_dc.spice); a third copy on its own supply made the joint operating point
* fail at points of the sweep at slow_cold, where ngspice's transient fallback then stood in

.include measure_amp_dc.spice

.end

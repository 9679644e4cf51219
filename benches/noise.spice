densh held-output noise estimated from .noise and kT/C

.param vdd=3.3 vddl=1.2 vref=0.9

vvdd vdd 0 {vdd}
ibench vdd ibias dc 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 densh_bias

* buffer as in hold, its input held at mid-range
vheld held 0 dc 0.9 ac 1
xbuffer held out out vbn vbp vbpc vdd 0 densh_buffer
cadc out 0 2p

* sampled charge noise of Csh1: the array with x and z grounded, y through a resistor
vsample sample 0 dc 0 ac 1
rsample sample y 1k
xcaps 0 y 0 0 densh_caparray

.include ../spice/densh_bias.spice
.include ../spice/densh_buffer.spice
.include ../spice/densh_caparray.spice
.include measure_noise.spice

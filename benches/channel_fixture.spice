* bench supplies, source impedance, loads and phase drivers around the channel

.param vdd=3.3 vddl=1.2 vref=0.9

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvref vref 0 {vref}
ibench vdd ibias dc 10u

.include channel_loads.spice

* nodes that no switch defines at the operating point, where every phase is still low
.ic v(xdut.xcore.x)={vref} v(xdut.xcore.y)={vref} v(bus)={vref}

* the test bus floats behind the open test mux; without a start value the operating point
* of some mismatch samples failed to converge and fell back to a transient one
.ic v(tbus)={vref}

* hold_loop: Miller hold loop gain, rd closed and rd open, on the schematic blocks with estimated wire loads

.param vdd=3.3 vddl=1.2 vref=0.9

.include ../spice/densh_amp.spice
.include ../spice/densh_bias.spice
.include ../spice/densh_caparray.spice
.include ../spice/densh_switches.spice
.include ../spice/densh_lvlshift.spice

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vrefsrc vref 0 {vref}
iref vdd ibias dc 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 densh_bias

* source at mid range
vsource source 0 0.9
rsource source vin 1k
cin vin 0 1p

* phase drivers held in hold
vphase_low phase_low 0 0
vphase_high phase_high 0 {vddl}
xbuf_az az phase_low vddl 0 sg13g2_buf_1
xbuf_smp smp phase_low vddl 0 sg13g2_buf_1
xbuf_rst rst phase_low vddl 0 sg13g2_buf_1
xbuf_rd_closed rd_closed phase_high vddl 0 sg13g2_buf_1
xbuf_rd_open rd_open phase_low vddl 0 sg13g2_buf_1

* rd closed onto Cp and the buffer input
* the loop is broken at the amplifier input, and the inductor sets the dc level of y from z
xsw_c vin x_c y_c z_c bus_c vref az smp rst rd_closed vdd vddl 0 densh_switches
xcap_c x_c y_c z_c 0 densh_caparray
xamp_c ya_c z_c vref vbp vbpc vdd 0 densh_amp
vinject_c ya_c y_c dc 0 ac 1
lservo_c z_c y_c 1e9
xwire_x_c x_c 0 cparasitic c=20f
xwire_y_c y_c 0 cparasitic c=4f
xwire_z_c z_c 0 cparasitic c=15f
xwire_bus_c bus_c 0 cparasitic c=10f
cp_c bus_c 0 1p
cbuffer_c bus_c 0 50f

* rd open
xsw_o vin x_o y_o z_o bus_o vref az smp rst rd_open vdd vddl 0 densh_switches
xcap_o x_o y_o z_o 0 densh_caparray
xamp_o ya_o z_o vref vbp vbpc vdd 0 densh_amp
vinject_o ya_o y_o dc 0 ac 1
lservo_o z_o y_o 1e9
xwire_x_o x_o 0 cparasitic c=20f
xwire_y_o y_o 0 cparasitic c=4f
xwire_z_o z_o 0 cparasitic c=15f
xwire_bus_o bus_o 0 cparasitic c=10f
cp_o bus_o 0 1p
cbuffer_o bus_o 0 50f

* x and the open bus float in hold, and the operating point fails without a dc path
* the 10 GOhm leaks give one and are far above the hold capacitors' impedance at 10 kHz
rleak_x_c x_c source 10g
rleak_x_o x_o source 10g
rleak_bus_o bus_o vref 10g

.include measure_hold_loop.spice

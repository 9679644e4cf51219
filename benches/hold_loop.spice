* hold_loop: Miller hold loop gain, rd closed and rd open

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
xamp_c ya_c z_c vbn vbnc vbp vbpc vdd 0 densh_amp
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
xamp_o ya_o z_o vbn vbnc vbp vbpc vdd 0 densh_amp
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

.control
save v(y_c) v(ya_c) v(y_o) v(ya_o)
ac dec 40 10k 10g
let loop_c = -v(y_c) / v(ya_c)
let loop_o = -v(y_o) / v(ya_o)
let db_c = db(loop_c)
let db_o = db(loop_o)
let phase_c = 180 / pi * cph(loop_c)
let phase_o = 180 / pi * cph(loop_o)
meas ac ugf_c when db_c=0 fall=1
meas ac ugf_o when db_o=0 fall=1
meas ac ph_c find phase_c at=ugf_c
meas ac ph_o find phase_o at=ugf_o
meas ac dc_c find db_c at=10k
meas ac dc_o find db_o at=10k
let pm_rd_closed_deg = 180 + ph_c
let pm_rd_open_deg = 180 + ph_o
let ugf_rd_closed_mhz = ugf_c / 1e6
let ugf_rd_open_mhz = ugf_o / 1e6
let pm_deg = pm_rd_closed_deg
if pm_rd_open_deg lt pm_deg
  let pm_deg = pm_rd_open_deg
end
echo "loop_gain_rd_closed_db = $&dc_c"
echo "loop_gain_rd_open_db = $&dc_o"
echo "pm_rd_closed_deg = $&pm_rd_closed_deg"
echo "pm_rd_open_deg = $&pm_rd_open_deg"
echo "ugf_rd_closed_mhz = $&ugf_rd_closed_mhz"
echo "ugf_rd_open_mhz = $&ugf_rd_open_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end

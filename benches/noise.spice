* noise: held-output noise estimated from .noise and kT/C, on the schematic blocks
* it includes the core's blocks directly, because hold needs dc paths into x and y

.param vdd=3.3 vddl=1.2 vref=0.9

.include ../spice/densh_switches.spice
.include ../spice/densh_lvlshift.spice
.include ../spice/densh_amp.spice
.include ../spice/densh_caparray.spice
.include ../spice/densh_bias.spice
.include ../spice/densh_buffer.spice

vsup vdd 0 {vdd}
vsupl vddl 0 {vddl}
vrefsrc vref 0 {vref}
iref vdd ibias dc 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 densh_bias

* phase drivers
vphase_low phase_low 0 0
vphase_high phase_high 0 {vddl}
xbuf_closed closed phase_high vddl 0 sg13g2_buf_1
xbuf_open open phase_low vddl 0 sg13g2_buf_1

* track, just before az opens
* x - y is what the hold keeps, so the source, smp, the amplifier as a diode and az all count
vsource_t source_t 0 dc 0.9 ac 1
rsource_t source_t vin_t 1k
cin_t vin_t 0 1p
xsw_t vin_t x_t y_t z_t bus_t vref closed closed closed open vdd vddl 0 densh_switches
xcap_t x_t y_t z_t 0 densh_caparray
xamp_t y_t z_t vref vbp vbpc vdd 0 densh_amp
xwire_x_t x_t 0 cparasitic c=20f
xwire_y_t y_t 0 cparasitic c=4f
xwire_z_t z_t 0 cparasitic c=15f
cp_t bus_t 0 1p

* hold, rd closed onto Cp and the buffer
* the inductors are noiseless dc paths: one closes the amplifier loop at dc, one sets x
vsource_h source_h 0 dc 0.9 ac 1
xsw_h source_h x_h y_h z_h bus_h vref open open open closed vdd vddl 0 densh_switches
xcap_h x_h y_h z_h 0 densh_caparray
xamp_h y_h z_h vref vbp vbpc vdd 0 densh_amp
lservo_h z_h y_h 1e9
lhold_h x_h source_h 1e9
xwire_x_h x_h 0 cparasitic c=20f
xwire_y_h y_h 0 cparasitic c=4f
xwire_z_h z_h 0 cparasitic c=15f
cp_h bus_h 0 1p
xbuffer_h bus_h out_h out_h vbn vbp vbpc vdd 0 densh_buffer
cadc_h out_h 0 2p

* buffer alone, its input held at mid-range by a noiseless source
vheld held 0 dc 0.9 ac 1
xbuffer_b held out_b out_b vbn vbp vbpc vdd 0 densh_buffer
cadc_b out_b 0 2p

* the buffer's poly resistors and an ideal resistor, each into 1 pF
vresistor resistor 0 dc 0 ac 1
xrppd resistor rppd_c 0 rppd w=1u l=16u
crppd rppd_c 0 1p
xrhigh resistor rhigh_c 0 rhigh w=0.5u l=80u
crhigh rhigh_c 0 1p
rideal resistor ideal_c 1k
cideal ideal_c 0 1p

.include measure_noise.spice

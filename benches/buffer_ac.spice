* buffer_ac: loop gain of the output buffer in unity-gain feedback, with the schematic bias

.include ../spice/densh_buffer.spice
.include ../spice/densh_testmux.spice
.include ../spice/densh_lvlshift.spice
.include ../spice/densh_bias.spice

.param vddl=1.2 vref=0.9 vdd=3.3

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* bias
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 densh_bias

* test mux select, held high
vtm tm_in 0 {vddl}
xtm tm tm_in vddl 0 sg13g2_buf_1

* inputs
vin1 in1 0 0.3
vin2 in2 0 0.9
vin3 in3 0 1.5

* loop broken at inm by series voltage injection
* load copies, 2 pF ADC load and the out wire
xload1 in1 inm_load1 out_load1 vbn vbp vbpc vdd 0 densh_buffer
vinj_load1 inm_load1 out_load1 dc 0 ac 1
cadc_load1 out_load1 0 2p
xwire_load1 out_load1 0 cparasitic c=25f

vbuf vdd vdd_buf 0
xload2 in2 inm_load2 out_load2 vbn vbp vbpc vdd_buf 0 densh_buffer
vinj_load2 inm_load2 out_load2 dc 0 ac 1
cadc_load2 out_load2 0 2p
xwire_load2 out_load2 0 cparasitic c=25f

xload3 in3 inm_load3 out_load3 vbn vbp vbpc vdd 0 densh_buffer
vinj_load3 inm_load3 out_load3 dc 0 ac 1
cadc_load3 out_load3 0 2p
xwire_load3 out_load3 0 cparasitic c=25f

* bus copies, test mux closed onto 10 pF
xbus1 in1 inm_bus1 out_bus1 vbn vbp vbpc vdd 0 densh_buffer
vinj_bus1 inm_bus1 out_bus1 dc 0 ac 1
cadc_bus1 out_bus1 0 2p
xwire_bus1 out_bus1 0 cparasitic c=25f
xmux1 out_bus1 tbus1 tm vdd vddl 0 densh_testmux
ctbus1 tbus1 0 10p
xwire_tbus1 tbus1 0 cparasitic c=20f

xbus2 in2 inm_bus2 out_bus2 vbn vbp vbpc vdd 0 densh_buffer
vinj_bus2 inm_bus2 out_bus2 dc 0 ac 1
cadc_bus2 out_bus2 0 2p
xwire_bus2 out_bus2 0 cparasitic c=25f
xmux2 out_bus2 tbus2 tm vdd vddl 0 densh_testmux
ctbus2 tbus2 0 10p
xwire_tbus2 tbus2 0 cparasitic c=20f

xbus3 in3 inm_bus3 out_bus3 vbn vbp vbpc vdd 0 densh_buffer
vinj_bus3 inm_bus3 out_bus3 dc 0 ac 1
cadc_bus3 out_bus3 0 2p
xwire_bus3 out_bus3 0 cparasitic c=25f
xmux3 out_bus3 tbus3 tm vdd vddl 0 densh_testmux
ctbus3 tbus3 0 10p
xwire_tbus3 tbus3 0 cparasitic c=20f

* common-mode copies
* 1 MH and 1 F close the loop at dc only, so inm follows cm above a few mHz and both inputs move together
vcm cm 0 dc 0 ac 1
vin_cm1 in_cm1 in1 dc 0 ac 1
vin_cm2 in_cm2 in2 dc 0 ac 1
vin_cm3 in_cm3 in3 dc 0 ac 1

xcm1 in_cm1 inm_cm1 out_cm1 vbn vbp vbpc vdd 0 densh_buffer
lcm1 out_cm1 inm_cm1 1meg
ccm1 inm_cm1 cm 1
cadc_cm1 out_cm1 0 2p

xcm2 in_cm2 inm_cm2 out_cm2 vbn vbp vbpc vdd 0 densh_buffer
lcm2 out_cm2 inm_cm2 1meg
ccm2 inm_cm2 cm 1
cadc_cm2 out_cm2 0 2p

xcm3 in_cm3 inm_cm3 out_cm3 vbn vbp vbpc vdd 0 densh_buffer
lcm3 out_cm3 inm_cm3 1meg
ccm3 inm_cm3 cm 1
cadc_cm3 out_cm3 0 2p

.include measure_buffer_ac.spice

* loop gain and phase for the datasheet's plot
.control
wrdata buffer_loop.txt db_load1 ph_load1 db_load2 ph_load2 db_load3 ph_load3
.endc

densh start-up with vdd ramped before vddl

xdut vin bus vref ibias out tbus az smp rst rd tm vdd vddl 0 densh
.include ../spice/densh.spice

.param vdd=3.3 vddl=1.2 vref=0.9

* vdd ramps over 0 to 2 us, vddl over 3 to 4 us, reset is released at 6.05 us
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 3u 0 4u {vddl})
vvref vref 0 pwl(0 0 2u {vref})
ibench vdd ibias dc 10u

vsource source 0 pwl(0 0 2u 1.5)
.include channel_loads.spice

.include sequencer_fixture.spice
.param release=6.05u

.include measure_startup.spice

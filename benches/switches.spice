switches: on-resistance, az pedestal, level shifter delay, idle current and leakage without vddl, on the schematic
.include ../spice/densh_switches.spice
.include ../spice/densh_lvlshift.spice

.param vddl=1.2 vref=0.9 vdd=3.3

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* static phases
vhigh high_a 0 pwl(0 0 5n 0 6n {vddl})
xbuf_high high high_a vddl 0 sg13g2_buf_1
xbuf_low low 0 vddl 0 sg13g2_buf_1

* on-resistance, 10 mv across each closed switch at 0.3, 0.9 and 1.5 v in turn

* smp and rst closed
vin_a vin_a 0 pwl(0 0.305 300n 0.305 301n 0.905 600n 0.905 601n 1.505)
vx_a x_a 0 pwl(0 0.295 300n 0.295 301n 0.895 600n 0.895 601n 1.495)
vref_a vref_a 0 0.905
vbus_a bus_a 0 0.895
vyz_a yz_a 0 0.9
xron_a vin_a x_a yz_a yz_a bus_a vref_a low high high low vdd vddl 0 densh_switches

* rd and az closed
vx_b x_b 0 pwl(0 0.305 300n 0.305 301n 0.905 600n 0.905 601n 1.505)
vbus_b bus_b 0 pwl(0 0.295 300n 0.295 301n 0.895 600n 0.895 601n 1.495)
vy_b y_b 0 0.905
vz_b z_b 0 0.895
xron_b x_b x_b y_b z_b bus_b bus_b high low low high vdd vddl 0 densh_switches

* one sample period on separate supplies, phases at the sequencer's times
vdd_m vdd_m 0 {vdd}
vddl_m vddl_m 0 {vddl}
vaz_a az_a 0 pwl(0 0 31.25n 0 32.25n {vddl} 437.5n {vddl} 438.5n 0)
vsmp_a smp_a 0 pwl(0 0 31.25n 0 32.25n {vddl} 468.75n {vddl} 469.75n 0)
vrst_a rst_a 0 pwl(0 0 31.25n 0 32.25n {vddl} 468.75n {vddl} 469.75n 0)
vrd_a rd_a 0 pwl(0 0 500n 0 501n {vddl} 1000n {vddl} 1001n 0)
xbuf_az az_m az_a vddl_m 0 sg13g2_buf_1
xbuf_smp smp_m smp_a vddl_m 0 sg13g2_buf_1
xbuf_rst rst_m rst_a vddl_m 0 sg13g2_buf_1
xbuf_rd rd_m rd_a vddl_m 0 sg13g2_buf_1

vsource source 0 1.5
rsource source vin_m 1k
cin vin_m 0 1p
* stand-in for csh1 and csh2 on x
cx x_m 0 4p
cy y_m 0 1p
vz_m z_m 0 0.9
cp bus_m 0 1p
vref_m vref_m 0 {vref}
xmain vin_m x_m y_m z_m bus_m vref_m az_m smp_m rst_m rd_m vdd_m vddl_m 0 densh_switches

* vddl absent, vdd ramps up, 1.5 v across every switch
vdd_off vdd_off 0 pwl(0 0 100n {vdd})
xbuf_off phase_off 0 0 0 sg13g2_buf_1
vin_off vin_off 0 1.5
vx_off x_off 0 0
vbus_off bus_off 0 1.5
vref_off vref_off 0 0
vy_off y_off 0 1.5
vz_off z_off 0 0
xoff vin_off x_off y_off z_off bus_off vref_off phase_off phase_off phase_off phase_off vdd_off 0 0 densh_switches

.save v(vdd) v(vddl) v(smp_m) v(xmain.smp_n) v(y_m) i(vdd_m) i(vddl_m)
.save i(vx_a) i(vbus_a) i(vbus_b) i(vz_b)
.save i(vin_off) i(vx_off) i(vref_off) i(vz_off)

.tran 0.2n 1.1u

.control
run

meas tran v_vdd find v(vdd) at=500n
meas tran v_vddl find v(vddl) at=500n
let half = v_vdd / 2
let half_l = v_vddl / 2

meas tran i_smp_03 avg i(vx_a) from=250n to=290n
meas tran i_smp_09 avg i(vx_a) from=550n to=590n
meas tran i_smp_15 avg i(vx_a) from=850n to=890n
meas tran i_rd_03 avg i(vbus_b) from=250n to=290n
meas tran i_rd_09 avg i(vbus_b) from=550n to=590n
meas tran i_rd_15 avg i(vbus_b) from=850n to=890n
meas tran i_rst avg i(vbus_a) from=250n to=290n
meas tran i_az avg i(vz_b) from=250n to=290n

meas tran y_closed find v(y_m) at=435n
meas tran y_open find v(y_m) at=465n

* smp carries the heaviest gate load
meas tran t_rise trig v(smp_m) val=$&half_l rise=1 targ v(xmain.smp_n) val=$&half rise=1
meas tran t_fall trig v(smp_m) val=$&half_l fall=1 targ v(xmain.smp_n) val=$&half fall=1

meas tran i_idle_vdd avg i(vdd_m) from=1050n to=1100n
meas tran i_idle_vddl avg i(vddl_m) from=1050n to=1100n
meas tran q_vdd integ i(vdd_m) from=0 to=1000n
meas tran q_vddl integ i(vddl_m) from=0 to=1000n

meas tran leak_smp avg i(vin_off) from=900n to=1000n
meas tran leak_x avg i(vx_off) from=900n to=1000n
meas tran leak_rst avg i(vref_off) from=900n to=1000n
meas tran leak_az avg i(vz_off) from=900n to=1000n

let dv = 0.01
let ron_smp = dv / abs(i_smp_03)
let r = dv / abs(i_smp_09)
if r > ron_smp
  let ron_smp = r
end
let r = dv / abs(i_smp_15)
if r > ron_smp
  let ron_smp = r
end

let ron_rd = dv / abs(i_rd_03)
let r = dv / abs(i_rd_09)
if r > ron_rd
  let ron_rd = r
end
let r = dv / abs(i_rd_15)
if r > ron_rd
  let ron_rd = r
end

let ron_rst = dv / abs(i_rst)
let ron_az = dv / abs(i_az)
let pedestal = 1000 * (y_open - y_closed)
let rise = 1e9 * t_rise
let fall = 1e9 * t_fall
let idle = -1e6 * (i_idle_vdd + i_idle_vddl)
let power = -1e12 * (q_vdd * v_vdd + q_vddl * v_vddl)

* x collects the leakage of smp and rd together
let leak = abs(leak_smp)
if abs(leak_x) > leak
  let leak = abs(leak_x)
end
if abs(leak_rst) > leak
  let leak = abs(leak_rst)
end
if abs(leak_az) > leak
  let leak = abs(leak_az)
end
let leak = 1e9 * leak

echo "ron_smp_ohm = $&ron_smp"
echo "ron_rd_ohm = $&ron_rd"
echo "ron_rst_ohm = $&ron_rst"
echo "ron_az_ohm = $&ron_az"
echo "az_pedestal_mv = $&pedestal"
echo "ls_rise_ns = $&rise"
echo "ls_fall_ns = $&fall"
echo "idle_ua = $&idle"
echo "switch_power_uw = $&power"
echo "off_leak_na = $&leak"
.endc

.end

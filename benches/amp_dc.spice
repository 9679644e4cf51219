* amp_dc: hold amplifier gain window, current, input capacitance and diode resistance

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

.control
set trip_s = 0
set gmin_s = 1000
set hi_s = 0
set lo_s = 0

* upward from the trip point, then downward
foreach dir -1 1
  let k = 0
  let inside = 1
  while k le 60
    let vo = $dir * k * 0.01
    alter voffset dc = vo
    op
    let zz = v(z)
    if k eq 0
      let amp = -i(vsup_amp)
      let bias = -i(vsup_bias)
      set trip_s = "$&zz"
      set amp_s = "$&amp"
      set bias_s = "$&bias"
    end
    set zz_s = "$&zz"
    ac lin 1 10 10
    let g = db(mag(v(z)))
    let dz = abs($zz_s - $trip_s)
    if dz le 0.3001
      if g lt $gmin_s
        set gmin_s = "$&g"
      end
    end
    if g lt 66
      let inside = 0
    end
    if inside eq 1
      if $dir lt 0
        set hi_s = "$zz_s"
      else
        set lo_s = "$zz_s"
      end
    end
    let k = k + 1
  end
end

* input capacitance with z held at ac ground
alter voffset dc = 0
alter cshort = 1
ac lin 1 1meg 1meg
let ci = -imag(i(voffset)) / (2 * pi * 1e6)
set ci_s = "$&ci"

* diode resistance and slew currents at trip +/- 0.5 V
alter vdiode dc = $trip_s
ac lin 1 1k 1k
let rd = 1 / mag(i(vdiode))
set rd_s = "$&rd"
let vlow = $trip_s - 0.5
alter vdiode dc = vlow
op
let isrc = i(vdiode)
set isrc_s = "$&isrc"
let vhigh = $trip_s + 0.5
alter vdiode dc = vhigh
op
let isnk = -i(vdiode)
set isnk_s = "$&isnk"

let trip_v = $trip_s
let gain_min_db = $gmin_s
let gain_window_lo_v = $lo_s
let gain_window_hi_v = $hi_s
let amp_ua = $amp_s * 1e6
let bias_ua = $bias_s * 1e6
let ci_ff = $ci_s * 1e15
let rdiode_ohm = $rd_s
let source_ua = $isrc_s * 1e6
let sink_ua = $isnk_s * 1e6
echo "trip_v = $&trip_v"
echo "gain_min_db = $&gain_min_db"
echo "gain_window_lo_v = $&gain_window_lo_v"
echo "gain_window_hi_v = $&gain_window_hi_v"
echo "amp_ua = $&amp_ua"
echo "bias_ua = $&bias_ua"
echo "ci_ff = $&ci_ff"
echo "rdiode_ohm = $&rdiode_ohm"
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
.endc

.end

.control
* every $ sits in parentheses or quotes, because an included file loses the rest of a line at " $"
set trip_s = 1e9
set amp_s = 1e9
set bias_s = 1e9
set gmin_s = 1e9
set hi_s = 1e9
set lo_s = 1e9
set ci_s = 1e9
set rd_s = 1e9
set isrc_s = 1e9
set isnk_s = 1e9

* upward from the trip point, then downward
foreach dir -1 1
  let k = 0
  let inside = 1
  while k le 60
    let vo = 0.01 * k * ($dir)
    alter voffset dc = vo
    op
    let zz = 1e9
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
    let g = 1e9
    let g = db(mag(v(z)))
    let dz = abs(($zz_s) - ($trip_s))
    if dz le 0.3001
      if g lt ($gmin_s)
        set gmin_s = "$&g"
      end
    end
    if g lt 66
      let inside = 0
    end
    if inside eq 1
      if ($dir) lt 0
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
let vtrip = ($trip_s)
alter vdiode dc = vtrip
ac lin 1 1k 1k
let rd = 1 / mag(i(vdiode))
set rd_s = "$&rd"
let vlow = ($trip_s) - 0.5
alter vdiode dc = vlow
op
let isrc = i(vdiode)
set isrc_s = "$&isrc"
let vhigh = ($trip_s) + 0.5
alter vdiode dc = vhigh
op
let isnk = -i(vdiode)
set isnk_s = "$&isnk"

let trip_v = ($trip_s)
let gain_min_db = ($gmin_s)
let gain_window_lo_v = ($lo_s)
let gain_window_hi_v = ($hi_s)
let amp_ua = 1e6 * ($amp_s)
let bias_ua = 1e6 * ($bias_s)
let ci_ff = 1e15 * ($ci_s)
let rdiode_ohm = ($rd_s)
let source_ua = 1e6 * ($isrc_s)
let sink_ua = 1e6 * ($isnk_s)

* a value left at its sentinel was never measured, and without a trip point nothing was
foreach figure trip_v gain_min_db gain_window_lo_v gain_window_hi_v amp_ua bias_ua ci_ff rdiode_ohm source_ua sink_ua
  let value = ($figure)
  if abs(value) gt 1e8 | abs(trip_v) gt 1e8
    echo "$figure = failed"
  else
    echo "$figure = $&value"
  end
end
.endc

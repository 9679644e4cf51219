.control
* every $ sits in parentheses or quotes, because an included file loses the rest of a line at " $"
set trip_s = 1e9
set amp_s = 1e9
set bias_s = 1e9
set gmin_s = 1e9
set gwide_s = 1e9
set step_s = 1e9
set dvdd_s = 1e9
set hi_s = 1e9
set lo_s = 1e9
set ci_s = 1e9
set rd_s = 1e9
set isrc_s = 1e9
set isnk_s = 1e9

* upward from the trip point, then downward; every point must be a DC solution
* values pass between analyses in variables, as each analysis starts a plot of its own
* at a DC solution the servo's inductor carries no voltage; ngspice's transient fallback leaves one
set dc_gap_s = 1e-6
set unsettled_s = 0
set vdd_s = 1e9
foreach dir -1 1
  let k = 0
  let inside = 1
  while k le 60
    let vo = 0.01 * k * ($dir)
    alter voffset dc = vo
    op
    let zz = 1e9
    let zz = v(z)
    let gap = 1e9
    let gap = abs(v(hold) - v(z))
    if gap gt ($dc_gap_s)
      let nu = ($unsettled_s) + 1
      set unsettled_s = "$&nu"
      echo "the operating point at offset $&vo is not a DC solution"
    end
    if k eq 0
      let amp = -i(vsup_amp)
      let bias = -i(vsup_bias)
      let vsupply = v(vdd_amp)
      if gap le ($dc_gap_s)
        set trip_s = "$&zz"
      end
      set amp_s = "$&amp"
      set bias_s = "$&bias"
      set vdd_s = "$&vsupply"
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
    if dz le 0.5001
      if g lt ($gwide_s)
        set gwide_s = "$&g"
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

* trip point on a supply 0.1 V lower, or higher where that would leave the 2.7 V range: the amplifier
* and its bias are stepped together, as a supply step reaches both
alter voffset dc = 0
let vnow = ($vdd_s)
let dvdd = -0.1
if vnow lt 3
  let dvdd = 0.1
end
let vstep = vnow + dvdd
set dvdd_s = "$&dvdd"
set vnow_s = "$&vnow"
alter vsup_amp dc = vstep
alter vsup_bias dc = vstep
op
let zstep = 1e9
let zstep = v(z)
if abs(v(hold) - v(z)) gt ($dc_gap_s)
  let zstep = 1e9
  echo "the operating point on the stepped supply is not a DC solution"
end
set step_s = "$&zstep"
let vback = ($vnow_s)
alter vsup_amp dc = vback
alter vsup_bias dc = vback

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
let gain_wide_min_db = ($gwide_s)
let gain_window_lo_v = ($lo_s)
let gain_window_hi_v = ($hi_s)
let amp_ua = 1e6 * ($amp_s)
let bias_ua = 1e6 * ($bias_s)
let ci_ff = 1e15 * ($ci_s)
let rdiode_ohm = ($rd_s)
let source_ua = 1e6 * ($isrc_s)
let sink_ua = 1e6 * ($isnk_s)

* trip point against the supply, from the operating point on the stepped supply
let trip_supply_mv_per_v = 1e9
if abs($step_s) lt 1e8 & abs($dvdd_s) gt 1e-3
  let trip_supply_mv_per_v = 1000 * abs(($step_s) - ($trip_s)) / abs($dvdd_s)
end

* a point that is not a DC solution leaves the sweep's figures unmeasured
if ($unsettled_s) gt 0
  let gain_min_db = 1e9
  let gain_wide_min_db = 1e9
  let gain_window_lo_v = 1e9
  let gain_window_hi_v = 1e9
end

* a value left at its sentinel was never measured, and without a trip point nothing was
foreach figure trip_v gain_min_db gain_wide_min_db gain_window_lo_v gain_window_hi_v amp_ua bias_ua ci_ff rdiode_ohm source_ua sink_ua trip_supply_mv_per_v
  let value = ($figure)
  if abs(value) gt 1e8 | abs(trip_v) gt 1e8
    echo "$figure = failed"
  else
    echo "$figure = $&value"
  end
end
.endc

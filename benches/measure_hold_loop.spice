.control
save v(y_c) v(ya_c) v(y_o) v(ya_o)
ac dec 40 10k 10g
let loop_c = -v(y_c) / v(ya_c)
let loop_o = -v(y_o) / v(ya_o)
let db_c = db(loop_c)
let db_o = db(loop_o)
let phase_c = 180 / pi * cph(loop_c)
let phase_o = 180 / pi * cph(loop_o)
let ugf_c = 1e30
let ugf_o = 1e30
let ph_c = 1e30
let ph_o = 1e30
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
echo "ugf_rd_closed_mhz = $&ugf_rd_closed_mhz"
echo "ugf_rd_open_mhz = $&ugf_rd_open_mhz"
if ugf_c eq 1e30 | ugf_o eq 1e30 | ph_c eq 1e30 | ph_o eq 1e30
  echo "pm_deg = failed"
else
  echo "pm_rd_closed_deg = $&pm_rd_closed_deg"
  echo "pm_rd_open_deg = $&pm_rd_open_deg"
  echo "pm_deg = $&pm_deg"
end
.endc

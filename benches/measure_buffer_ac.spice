.control
save out_load1 inm_load1 out_load2 inm_load2 out_load3 inm_load3 out_bus1 inm_bus1 out_bus2 inm_bus2 out_bus3 inm_bus3 out_cm1 out_cm2 out_cm3 vbuf#branch

op
let buf_ua = i(vbuf) * 1e6
echo "buf_ua = $&buf_ua"

ac dec 40 1 1g

* worst of the three inputs
let failed = 0
let pm_load = 1e30
let pm_bus = 1e30
let ugf_load = 1e30
let gain = 1e30
let cmrr = 1e30
foreach k 1 2 3
  let t_load$k = -v(out_load$k) / v(inm_load$k)
  let db_load$k = db(t_load$k)
  let ph_load$k = 180 / pi * cph(t_load$k)
  let t_bus$k = -v(out_bus$k) / v(inm_bus$k)
  let db_bus$k = db(t_bus$k)
  let ph_bus$k = 180 / pi * cph(t_bus$k)
  let db_cm$k = db(v(out_cm$k))
  let ugf_load_k = 1e30
  let phase_load_k = 1e30
  let gain_k = 1e30
  let ugf_bus_k = 1e30
  let phase_bus_k = 1e30
  let common_k = 1e30
  meas ac ugf_load_k when db_load$k=0
  meas ac phase_load_k find ph_load$k at=ugf_load_k
  meas ac gain_k find db_load$k at=1
  meas ac ugf_bus_k when db_bus$k=0
  meas ac phase_bus_k find ph_bus$k at=ugf_bus_k
  meas ac common_k find db_cm$k at=1
  if ugf_load_k eq 1e30 | phase_load_k eq 1e30 | gain_k eq 1e30 | ugf_bus_k eq 1e30 | phase_bus_k eq 1e30 | common_k eq 1e30
    let failed = 1
  end
  if 180 + phase_load_k lt pm_load
    let pm_load = 180 + phase_load_k
  end
  if 180 + phase_bus_k lt pm_bus
    let pm_bus = 180 + phase_bus_k
  end
  if ugf_load_k / 1e6 lt ugf_load
    let ugf_load = ugf_load_k / 1e6
  end
  if gain_k lt gain
    let gain = gain_k
  end
  if gain_k - common_k lt cmrr
    let cmrr = gain_k - common_k
  end
end

if failed
  echo "pm_load_deg = failed"
  echo "pm_bus_deg = failed"
else
  echo "pm_load_deg = $&pm_load"
  echo "pm_bus_deg = $&pm_bus"
  echo "ugf_load_mhz = $&ugf_load"
  echo "gain_db = $&gain"
  echo "cmrr_db = $&cmrr"
end
.endc

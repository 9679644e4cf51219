.save v(vdd) v(xdut.xcore.xswitches_az_n) v(xdut.xcore.xswitches_smp_n) v(xdut.xcore.xswitches_smp_p)
+ v(xdut.xcore.xswitches_rst_n) v(xdut.xcore.xswitches_rd_n) v(xdut.xcore.xswitches_rd_p)

.control
* gate edges at half of vdd, from the period at 2 us into the next
let vdd_level = 1e9
meas tran vdd_level find v(vdd) at=1u
let half = vdd_level / 2
let az_open = 0
let smp_open_n = 0
let smp_open_p = 0
let rst_open = 0
let rd_close_n = 0
let rd_close_p = 0
let rd_open_n = 0
let rd_open_p = 0
let az_close = 0
let smp_close_n = 0
let smp_close_p = 0
let rst_close = 0
meas tran az_open when v(xdut.xcore.xswitches_az_n)=$&half fall=1 td=2u
meas tran smp_open_n when v(xdut.xcore.xswitches_smp_n)=$&half fall=1 td=2u
meas tran smp_open_p when v(xdut.xcore.xswitches_smp_p)=$&half rise=1 td=2u
meas tran rst_open when v(xdut.xcore.xswitches_rst_n)=$&half fall=1 td=2u
meas tran rd_close_n when v(xdut.xcore.xswitches_rd_n)=$&half rise=1 td=2u
meas tran rd_close_p when v(xdut.xcore.xswitches_rd_p)=$&half fall=1 td=2u
meas tran rd_open_n when v(xdut.xcore.xswitches_rd_n)=$&half fall=1 td=2.9u
meas tran rd_open_p when v(xdut.xcore.xswitches_rd_p)=$&half rise=1 td=2.9u
meas tran az_close when v(xdut.xcore.xswitches_az_n)=$&half rise=1 td=2.9u
meas tran smp_close_n when v(xdut.xcore.xswitches_smp_n)=$&half rise=1 td=2.9u
meas tran smp_close_p when v(xdut.xcore.xswitches_smp_p)=$&half fall=1 td=2.9u
meas tran rst_close when v(xdut.xcore.xswitches_rst_n)=$&half rise=1 td=2.9u

* az opens before smp and rst, both open before rd closes, rd opens before track
let sample_gap = min(min(smp_open_n, smp_open_p), rst_open) - az_open
let hold_gap = min(rd_close_n, rd_close_p) - max(max(smp_open_n, smp_open_p), rst_open)
let track_gap = min(min(min(smp_close_n, smp_close_p), rst_close), az_close) - max(rd_open_n, rd_open_p)
let nonoverlap = min(min(sample_gap, hold_gap), track_gap)
let nonoverlap_ns = nonoverlap * 1e9
let ordered = az_open * smp_open_n * smp_open_p * rst_open * rd_close_n * rd_close_p
let ordered = ordered * rd_open_n * rd_open_p * az_close * smp_close_n * smp_close_p * rst_close
if ordered eq 0
  echo "nonoverlap_ns = failed"
else
  echo "nonoverlap_ns = $&nonoverlap_ns"
end
.endc

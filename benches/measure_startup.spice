.control
save v(out) v(vin) v(vdd) v(xdut.xcore.xswitches_smp_n) v(xdut.xcore.xswitches_smp_p)
+ v(xdut.xcore.xswitches_rd_n) v(xdut.xcore.xswitches_rd_p) v(xdut.xcore.xswitches_rst_n)
+ v(xdut.xcore.xswitches_az_n) v(xdut.xtestmux.gate_n) v(xdut.xtestmux.gate_p)
tran 1n 7.1u

* gate drive of each switch half, counted from its off rail
let drive_smp_n = v(xdut.xcore.xswitches_smp_n)
let drive_smp_p = v(vdd) - v(xdut.xcore.xswitches_smp_p)
let drive_rd_n = v(xdut.xcore.xswitches_rd_n)
let drive_rd_p = v(vdd) - v(xdut.xcore.xswitches_rd_p)
let drive_rst_n = v(xdut.xcore.xswitches_rst_n)
let drive_az_n = v(xdut.xcore.xswitches_az_n)
let drive_tm_n = v(xdut.xtestmux.gate_n)
let drive_tm_p = v(vdd) - v(xdut.xtestmux.gate_p)

* off means within 0.3 V of the off rail, on within 0.3 V of the on rail
let wrong_gates = 0
foreach gate smp_n smp_p rd_n rd_p rst_n az_n tm_n tm_p
  let peak = 1e9
  meas tran peak max drive_$gate from=2.2u to=3u
  if peak gt 0.3
    let wrong_gates = wrong_gates + 1
    echo "$gate conducts while vddl is absent"
  end
end
foreach gate rd_n rd_p tm_n tm_p
  let peak = 1e9
  meas tran peak max drive_$gate from=4.5u to=6u
  if peak gt 0.3
    let wrong_gates = wrong_gates + 1
    echo "$gate conducts in reset"
  end
end
foreach gate smp_n smp_p rst_n az_n
  let headroom_$gate = drive_$gate - v(vdd)
  let lowest = -1e9
  meas tran lowest min headroom_$gate from=4.5u to=6u
  if lowest lt -0.3
    let wrong_gates = wrong_gates + 1
    echo "$gate is not closed in reset"
  end
end

* first sample after reset release is held from 6.5 to 7 us
let held = 1e9
let sampled = 1e9
meas tran held find v(out) at=6.99u
meas tran sampled find v(vin) at=6.43u
let first_error_mv = 1000 * abs(held - sampled)
echo "wrong_gates = $&wrong_gates"
if held eq 1e9 | sampled eq 1e9
  echo "first_error_mv = failed"
else
  echo "first_error_mv = $&first_error_mv"
end
.endc

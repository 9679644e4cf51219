.control
* the band starts at 1 kHz, because auto-zero removes what is slower than a period from the held value
noise v(x_t, y_t) vsource_t dec 20 1k 1t
noise v(out_h) vsource_h dec 20 1k 10g
noise v(out_b) vheld dec 20 1k 10g
noise v(rppd_c) vresistor dec 20 1 1t
noise v(rhigh_c) vresistor dec 20 1 1t
noise v(ideal_c) vresistor dec 20 1 1t

* the hold share is what the held core adds at out beyond the buffer's own noise, since both
* buffers sit at the same input level
let sampled_noise_uv = noise2.onoise_total * 1e6
let at_out_noise_uv = noise4.onoise_total * 1e6
let buffer_noise_uv = noise6.onoise_total * 1e6
let rppd_ktc_ratio = noise8.onoise_total / noise12.onoise_total
let rhigh_ktc_ratio = noise10.onoise_total / noise12.onoise_total
echo "sampled_noise_uv = $&sampled_noise_uv"
echo "buffer_noise_uv = $&buffer_noise_uv"
echo "rppd_ktc_ratio = $&rppd_ktc_ratio"
echo "rhigh_ktc_ratio = $&rhigh_ktc_ratio"
if at_out_noise_uv lt buffer_noise_uv
  echo "hold_noise_uv = failed"
  echo "held_noise_uv = failed"
else
  let hold_noise_uv = sqrt(at_out_noise_uv^2 - buffer_noise_uv^2)
  let held_noise_uv = sqrt(sampled_noise_uv^2 + at_out_noise_uv^2)
  echo "at_out_noise_uv = $&at_out_noise_uv"
  echo "hold_noise_uv = $&hold_noise_uv"
  echo "held_noise_uv = $&held_noise_uv"
end
.endc

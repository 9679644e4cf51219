.control
* the band starts at 1 kHz, because auto-zero removes what is slower than a period from the held value
noise v(x_t, y_t) vsource_t dec 20 1k 1t
noise v(bus_h) vsource_h dec 20 1k 10g
noise v(out_b) vheld dec 20 1k 10g
noise v(rppd_c) vresistor dec 20 1 1t
noise v(rhigh_c) vresistor dec 20 1 1t
noise v(ideal_c) vresistor dec 20 1 1t

let sampled_noise_uv = noise2.onoise_total * 1e6
let hold_noise_uv = noise4.onoise_total * 1e6
let buffer_noise_uv = noise6.onoise_total * 1e6
let rppd_ktc_ratio = noise8.onoise_total / noise12.onoise_total
let rhigh_ktc_ratio = noise10.onoise_total / noise12.onoise_total
let held_noise_uv = sqrt(sampled_noise_uv^2 + hold_noise_uv^2 + buffer_noise_uv^2)
echo "sampled_noise_uv = $&sampled_noise_uv"
echo "hold_noise_uv = $&hold_noise_uv"
echo "buffer_noise_uv = $&buffer_noise_uv"
echo "rppd_ktc_ratio = $&rppd_ktc_ratio"
echo "rhigh_ktc_ratio = $&rhigh_ktc_ratio"
echo "held_noise_uv = $&held_noise_uv"
.endc

.control
noise v(out) vheld dec 20 1k 10g
noise v(y) vsample dec 20 1k 1t
let buffer_noise_uv = noise2.onoise_total * 1e6
let sampled_noise_uv = noise4.onoise_total * 1e6

* the hold amplifier's own noise is not in this estimate
let held_noise_uv = sqrt(sampled_noise_uv^2 + buffer_noise_uv^2)
echo "buffer_noise_uv = $&buffer_noise_uv"
echo "sampled_noise_uv = $&sampled_noise_uv"
echo "held_noise_uv = $&held_noise_uv"
.endc

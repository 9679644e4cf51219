.control
noise v(out) vheld dec 20 1k 10g
let buffer_uv = onoise_total * 1e6
set buffer_value = "$&buffer_uv"
noise v(y) vsample dec 20 1k 1t
let sampled_uv = onoise_total * 1e6

* the hold amplifier's own noise is not in this estimate
let held_noise_uv = sqrt(sampled_uv^2 + $buffer_value^2)
echo "buffer_noise_uv = $buffer_value"
echo "sampled_noise_uv = $&sampled_uv"
echo "held_noise_uv = $&held_noise_uv"
.endc

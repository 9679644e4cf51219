kT/C of 2 pF on the output and 1 pF on the sampled node at 27 C
vheld held 0 dc 0 ac 1
rheld held out 1k
cout out 0 2p
vsample sample 0 dc 0 ac 1
rsample sample y 1k
cy y 0 1p
.include ../../benches/measure_noise.spice
.end

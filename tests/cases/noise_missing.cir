sampled node absent
vheld held 0 dc 0 ac 1
rheld held out 1k
cout out 0 2p
vsample sample 0 dc 0 ac 1
rsample sample 0 1k
.include ../../benches/measure_noise.spice
.end

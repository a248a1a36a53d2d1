matched 3 dB tee attenuator between a noiseless 50 Ohm source and a noiseless 50 Ohm load
.options sparse
Vemf emf 0 dc 0 ac 1
Rs emf in 50 noisy=0
Rseries1 in mid 8.5499
Rshunt mid 0 141.9
Rseries2 mid out 8.5499
Rload out 0 50 noisy=0
.control
noise v(out) Vemf lin 1 1.5g 1.5g
let inoise_emf = inoise_spectrum
print inoise_emf
.endc
.end

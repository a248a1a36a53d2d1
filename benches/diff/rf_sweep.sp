ophlna_diff rf sweep: gain, noise figure and S11 from 1 to 2 GHz, for the datasheet
.include ../../circuit/beta_bias.spice
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice
.options sparse

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 2k
Vbyp byp_src 0 0
Rbyp byp_src byp 2k

* SOURCE AND PAD
* noiseless 50 Ohm source, so F = 1 + S_in/(4 k 290 K 50 Ohm) at every corner
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Cpad rfin 0 0.5p

Xdut rfin out_p out_n en byp vdd 0 ophlna_diff

* MIXER LOAD
* once across the outputs, as in the rf bench
XCc_p out_p load_p sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n out_n load_n sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load_p load_n 1k
Cload load_p load_n 200f
Rdc_p load_p 0 50k
Rdc_n load_n 0 50k

.control
* BIAS
op
let side_a_ma = 1000*@l.xdut.xamplifier.xside_a.lld[i]
let side_b_ma = 1000*@l.xdut.xamplifier.xside_b.lld[i]
print side_a_ma side_b_ma

* GAIN AND S11
set numdgt=10
set wr_singlescale
set wr_vecnames
ac lin 101 1g 2g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let gain_db = db((v(load_p) - v(load_n))/v(emf))
let s11_db = db((zin - 50)/(zin + 50))
wrdata rf_sweep_ac.dat gain_db s11_db

* NOISE
noise v(load_p, load_n) Vemf lin 101 1g 2g
* the integrated plot comes last; the spectra are in the one before it
setplot previous
let inoise_emf = inoise_spectrum
wrdata rf_sweep_noise.dat inoise_emf
.endc
.end

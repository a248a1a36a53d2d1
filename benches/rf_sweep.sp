ophlna rf sweep: gain, noise figure and S11 from 1 to 2 GHz, for the datasheet
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice
.options sparse

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 2k
Vbyp byp_src 0 0
Rbyp byp_src byp 2k

* SOURCE, PAD AND LOAD
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Cpad rfin 0 0.5p
Xdut rfin rfout en byp vdd 0 ophlna
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f

.control
* ten digits, so the linearized time steps read back exactly equal
set numdgt=10
set wr_singlescale
set wr_vecnames
ac lin 101 1g 2g
let gain_db = db(v(load)/v(emf))
let s11_db = db((v(rfin)/((v(emf) - v(rfin))/50) - 50)/(v(rfin)/((v(emf) - v(rfin))/50) + 50))
wrdata rf_sweep_ac.dat gain_db s11_db
noise v(load) Vemf lin 101 1g 2g
* the integrated plot comes last; the spectra are in the one before it
setplot previous
let inoise_emf = inoise_spectrum
wrdata rf_sweep_noise.dat inoise_emf
.endc
.end

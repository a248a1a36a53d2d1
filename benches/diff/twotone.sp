ophlna_diff two-tone bench: IIP3 from tones at 1.50 and 1.55 GHz, differential output
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice
* tight tolerances, so the IM3 lines stand well above the solver's error
.options reltol=1e-6 vntol=1e-8 abstol=1e-14 method=gear maxord=2
* available power per tone from the 50 Ohm source, dBm
.param pin_dbm=-32
.param vtone={sqrt(8*50*1e-3*10**(pin_dbm/10))}

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 2k
Vbyp byp_src 0 0
Rbyp byp_src byp 2k

* TWO TONES AND PAD
Vtone1 emf1 0 dc 0 sin(0 {vtone} 1.50g)
Vtone2 emf emf1 dc 0 sin(0 {vtone} 1.55g)
Rs emf rfin 50
Cpad rfin 0 0.5p

Xdut rfin out_p out_n en byp vdd 0 ophlna_diff

* MIXER LOAD
* once across the outputs, each side AC-coupled by a 2 pF MIM capacitor; 50 kOhm to ground
* sets the load's DC level
XCc_p out_p load_p sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n out_n load_n sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load_p load_n 1k
Cload load_p load_n 200f
Rdc_p load_p 0 50k
Rdc_n load_n 0 50k

.control
* ten digits, so the linearized time steps read back exactly equal
set numdgt=10
set wr_singlescale
set wr_vecnames
* one 20 ns period of the tone spacing after 86 ns, as in the single-ended bench; 2048
* samples a period
save v(load_p) v(load_n) v(vdd)
tran 9.765625p 106n 86n 5p
linearize v(load_p) v(load_n)
let vout = v(load_p) - v(load_n)
wrdata twotone_a.dat vout
alterparam pin_dbm=-26
reset
tran 9.765625p 106n 86n 5p
* the solver error is taken on the largest node voltage, the supply, not on the load
let im3_floor_v = 1e-6*vecmax(abs(v(vdd))) + 1e-8
print im3_floor_v
linearize v(load_p) v(load_n)
let vout = v(load_p) - v(load_n)
wrdata twotone_b.dat vout
echo pin_a_dbm = -32
echo pin_b_dbm = -26
echo f1_hz = 1.50e9
echo f2_hz = 1.55e9
.endc
.end

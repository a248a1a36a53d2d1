ophlna rf bench: gain, noise figure and S11 at 1.5 GHz
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice
.options sparse
* pad and ESD capacitance: 0.5 pF nominal, 0.35 to 0.65 pF allowed
.param cpad=0.5p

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
Cpad rfin 0 {cpad}

Xdut rfin rfout en byp vdd 0 ophlna

* MIXER LOAD
* rfout sits at vdd through Ld, so the load is AC-coupled by a 2 pF MIM capacitor
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f

* GD0 PROBE
* one finger of M1 at M1's VGS and zero VDS, for alpha = gm/gd0 in the noise estimate
Vprobe_g probe_g 0 0
Vprobe_d probe_d 0 0
XMprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let core = @l.xdut.lld[i]
let iref = @m.xdut.xcore.xgate_bias.xmb.msky130_fd_pr__nfet_01v8[id]
let core_ma = core*1000
let mirror_ratio = core/(14*iref)
let m1_gm = @m.xdut.xcore.xcascode.xm1.msky130_fd_pr__nfet_01v8[gm]
let m1_cgs = @m.xdut.xcore.xcascode.xm1.msky130_fd_pr__nfet_01v8[cgg]
let vgs1 = v(xdut.xcore.g1) - v(xdut.s1)
print core_ma mirror_ratio m1_gm m1_cgs
alter Vprobe_g dc = vgs1
op
let m1_gd0 = 140*@m.xmprobe.msky130_fd_pr__nfet_01v8[gds]
print m1_gd0

* GAIN AND S11
ac lin 1 1.5g 1.5g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let gain_db = db(v(load)/v(emf))
let gain_emf = mag(v(load)/v(emf))
let s11_db = db((zin - 50)/(zin + 50))
print gain_db gain_emf s11_db

* S11 AT THE ENDS OF THE PAD RANGE
foreach pad 0.35p 0.65p
  alterparam cpad = $pad
  reset
  ac lin 1 1.5g 1.5g
  let zin = v(rfin)/((v(emf) - v(rfin))/50)
  let s11_db = db((zin - 50)/(zin + 50))
  print s11_db
end
alterparam cpad = 0.5p
reset

* NOISE
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_emf = inoise_spectrum
let onoise_m1 = onoise.m.xdut.xcore.xcascode.xm1.msky130_fd_pr__nfet_01v8.id
print inoise_emf onoise_m1
echo rs_ohm = 50
echo f0_hz = 1.5e9
.endc
.end

ophlna rf bench: gain, noise figure and S11 at 1.5 GHz, the noise figure with induced gate noise, and the package's supply and ground return
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice
.include ../circuit/beta_bias.spice
.include ../circuit/decoupling.spice
.options sparse
* pad and ESD capacitance: 0.5 pF nominal, 0.35 to 0.65 pF allowed
.param cpad=0.5p

* SUPPLY
Vdd supply 0 dc {vdd} ac 0

* PACKAGE
* The supply pin feeds the chip's vdd through Rsupply and Lsupply, and the chip's vss returns
* to the bench's ground through Lground. All three are negligible until the package figures
* at the end set them. The source, the supply and the controls return to the bench's ground;
* the pad's ESD capacitance and the mixer load sit on the chip and return to its vss.
Rsupply supply supply_l 1u
Lsupply supply_l vdd 1f
Lground vss 0 1f

* CONTROLS
Ven en_src 0 {vdd}
Ren en_src en 2k
Vbyp byp_src 0 0
Rbyp byp_src byp 2k

* SOURCE AND PAD
* noiseless 50 Ohm source, so F = 1 + S_in/(4 k 290 K 50 Ohm) at every corner
Vemf emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
Cpad rfin vss {cpad}

Xdut rfin rfout en byp vdd vss ophlna

* MIXER LOAD
* rfout sits at vdd through Ld, so the load is AC-coupled by a 2 pF MIM capacitor
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load vss 1k
Cload load vss 200f

* M1 PROBE
* Extraction renames the core's devices, so M1's operating point comes from one finger of
* the bench, held at M1's terminal voltages (read from nets) and scaled to its 140 fingers.
* The 1 Ohm resistor carries the finger's drain noise to a node.
Vprobe_g probe_g 0 dc 0 ac 1
Vprobe_s probe_s 0 0
Vprobe_d probe_dc 0 0
Rprobe probe_dc probe_d 1
XMprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* GD0 FINGER
* gd0 is the drain conductance at zero VDS of the channel that M1 has, that is at M1's
* overdrive over its threshold (Low-Noise Amplifiers, section MOS LNA, equation (17)). The
* kit's nfet_01v8 keeps its DIBL in the output conductance, not in vth (vth moves by about
* 0.1 mV from zero VDS to M1's 0.4 V), so M1's threshold is taken as vth lowered by
* gds/gm (VDS - VDSAT), the shift that carries M1's current rise above VDSAT. A finger at
* M1's own VGS and zero VDS leaves out that rise and gives alpha above 1.
Vzero_g zero_g 0 0
Vzero_s zero_s 0 0
XMzero zero_s zero_g zero_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* CHANNEL AND GATE NOISE TRANSFER
* M1's channel-noise term is the probe finger's own drain noise, times 140, carried to the
* load by the simulated transimpedance of a test current in parallel with M1's channel. The
* derivation's matched-input expression, gamma/alpha w0/(Q_L wT), would leave out the pad,
* Cblk, Rg, Cgd and M2, and reads about half the simulated term at tt. A second test current
* across M1's gate and source gives the transimpedance that the gate noise sees. Each test
* current has an AC value only in its own analysis at the end.
Itest xdut.xcore.xcascode_d1 xdut.s1 dc 0 ac 0
Igtest xdut.xcore.g1 xdut.s1 dc 0 ac 0

* INDUCED GATE NOISE
* The gate noise of Low-Noise Amplifiers, section MOS LNA, equations (18) to (23), as currents
* through M1 from gate to source, correlated with a replica of M1's drain noise that flows
* from drain to source. Every gain stays zero until the gate-noise analyses at the end.
* Rgn: uncorrelated part, copied across the gate by Fgn
* Rdr: drain-noise replica, copied into the channel by Fdr and, turned by 90 degrees in Lq,
* across the gate by Gc
Vgn gate_noise 0 0
Rgn gate_noise 0 1k
Fgn xdut.xcore.g1 xdut.s1 Vgn 0
Vdr replica 0 0
Rdr replica 0 1k
Fdr xdut.xcore.xcascode_d1 xdut.s1 Vdr 0
Fq 0 quadrature Vdr 1
Lq quadrature 0 1n
Gc xdut.xcore.g1 xdut.s1 quadrature 0 0

.control
op
let core = @l.xdut.lld[i]
let iref = abs(@m.xdut.xbeta.xout_a.msky130_fd_pr__pfet_01v8[id])
let core_ma = core*1000
let mirror_ratio = core/(14*iref)
print core_ma mirror_ratio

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
print inoise_emf
echo rs_ohm = 50
echo f0_hz = 1.5e9

* M1'S TERMINALS
* Every analysis opens a new plot, so each one reads the nets again.
op
alter Vprobe_g dc = v(xdut.xcore.g1)
alter Vprobe_s dc = v(xdut.s1)
alter Vprobe_d dc = v(xdut.xcore.xcascode_d1)
alter Vzero_g dc = v(xdut.xcore.g1)
alter Vzero_s dc = v(xdut.s1)
op

* THRESHOLD SHIFT
let gds0_at_vgs = @m.xmzero.msky130_fd_pr__nfet_01v8[gds]
print gds0_at_vgs
let rise = v(xdut.xcore.xcascode_d1) - v(xdut.s1) - @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
let shift = rise*@m.xmprobe.msky130_fd_pr__nfet_01v8[gds]/@m.xmprobe.msky130_fd_pr__nfet_01v8[gm]
let zero_gate = v(zero_g) + shift + @m.xmzero.msky130_fd_pr__nfet_01v8[vth] - @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
alter Vzero_g dc = zero_gate
op
let m1_vgs = v(xdut.xcore.g1) - v(xdut.s1)
let m1_vds = v(xdut.xcore.xcascode_d1) - v(xdut.s1)
let probe_vth = @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
let probe_vdsat = @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
let probe_gm = @m.xmprobe.msky130_fd_pr__nfet_01v8[gm]
let probe_cgg = @m.xmprobe.msky130_fd_pr__nfet_01v8[cgg]
let probe_cgso = @m.xmprobe.msky130_fd_pr__nfet_01v8[cgso]
let probe_cgdo = @m.xmprobe.msky130_fd_pr__nfet_01v8[cgdo]
let probe_cgbo = @m.xmprobe.msky130_fd_pr__nfet_01v8[cgbo]
let probe_gds = @m.xmprobe.msky130_fd_pr__nfet_01v8[gds]
let gd0_vgs = v(zero_g) - v(zero_s)
let gd0_vth = @m.xmzero.msky130_fd_pr__nfet_01v8[vth]
let gd0_gds = @m.xmzero.msky130_fd_pr__nfet_01v8[gds]
print m1_vgs m1_vds probe_vth probe_vdsat probe_gm probe_cgg probe_cgso probe_cgdo probe_cgbo probe_gds
print gd0_vgs gd0_vth gd0_gds
echo m1_fingers = 140
echo probe_ohm = 1

* PROBE DRAIN NOISE
noise v(probe_d) Vprobe_g lin 1 1.5g 1.5g 1
let probe_noise = onoise.m.xmprobe.msky130_fd_pr__nfet_01v8.id
let temp_c = @rgn[temp]
print probe_noise temp_c

* M1'S GATE NOISE
* The gate capacitance is BSIM's intrinsic cgg with the overlaps (cgso, cgdo, cgbo), which
* is also what the probe's AC gate current shows. The drain noise is the probe's, read
* across 1 Ohm in parallel with its gds.
let m1_cgate = @m.xmprobe.msky130_fd_pr__nfet_01v8[cgg] + @m.xmprobe.msky130_fd_pr__nfet_01v8[cgso]
let m1_cgate = 140*(m1_cgate + @m.xmprobe.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmprobe.msky130_fd_pr__nfet_01v8[cgbo])
let m1_gd0 = 140*@m.xmzero.msky130_fd_pr__nfet_01v8[gds]
let m1_drain_density = 140*(probe_noise*(1 + @m.xmprobe.msky130_fd_pr__nfet_01v8[gds]))^2
let gate_c = 0.395

* INJECTION SIZE
* Rgn = 1/(delta gg) with delta = 2 gamma. Gc Lq = c sqrt(2/5) Cgs/gd0, so that the gate gets
* j c sqrt(delta/(5 gamma)) (w Cgs/gd0) times the replica's current.
let kt = boltz*(@rgn[temp] - kelvin)
let gate_gamma = m1_drain_density/(4*kt*m1_gd0)
let gate_gg = (2*pi*1.5g*m1_cgate)^2/(5*m1_gd0)
alter Rgn = 1/(2*gate_gamma*gate_gg)
alter Rdr = 4*kt/m1_drain_density
alter Fgn gain = sqrt(1 - gate_c^2)
alter Fdr gain = 1
alter Gc gain = gate_c*sqrt(2/5)*m1_cgate/(m1_gd0*1n)
print gate_c gate_gamma

* GATE NOISE, CORRELATED
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_gate = inoise_spectrum
print inoise_gate

* DRAIN NOISE REPLICA
alter Fgn gain = 0
alter Gc gain = 0
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_replica = inoise_spectrum
print inoise_replica

* GATE NOISE, UNCORRELATED
alter Fdr gain = 0
alter Fgn gain = 1
noise v(load) Vemf lin 1 1.5g 1.5g 1
let inoise_gate_uncorrelated = inoise_spectrum
print inoise_gate_uncorrelated
alter Fgn gain = 0

* CHANNEL AND GATE TRANSFER
alter Vemf acmag = 0
alter Itest acmag = 1
ac lin 1 1.5g 1.5g
let channel_transfer_ohm = mag(v(load))
print channel_transfer_ohm
alter Itest acmag = 0
alter Igtest acmag = 1
ac lin 1 1.5g 1.5g
let gate_transfer_ohm = mag(v(load))
print gate_transfer_ohm
alter Igtest acmag = 0
alter Vemf acmag = 1

* GROUND RETURN OF 0.5 NH
alter Lground = 0.5n
ac lin 1 1.5g 1.5g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11_ground_db = db((zin - 50)/(zin + 50))
let gain_ground_db = db((v(load) - v(vss))/v(emf))
print s11_ground_db gain_ground_db

* GROUND RETURN OF 0.2 NH
alter Lground = 0.2n
ac lin 1 1.5g 1.5g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11_ground_low_db = db((zin - 50)/(zin + 50))
let gain_ground_low_db = db((v(load) - v(vss))/v(emf))
print s11_ground_low_db gain_ground_low_db
alter Lground = 1f

* SUPPLY OF 1 NH AND 0.5 OHM
alter Rsupply = 0.5
alter Lsupply = 1n
ac lin 1 1.5g 1.5g
let gain_supply_db = db((v(load) - v(vss))/v(emf))
print gain_supply_db

* SUPPLY TONE
* from the supply pin to the chip's vdd and to the load; the post step takes the worst of
* the sweep
alter Vemf acmag = 0
alter Vdd acmag = 1
ac lin 1 1.5g 1.5g
let tone_vdd_db = db((v(vdd) - v(vss))/v(supply))
let tone_load_db = db((v(load) - v(vss))/v(supply))
print tone_vdd_db tone_load_db
set wr_singlescale
set wr_vecnames
ac lin 291 0.1g 3g
let vdd_db = db((v(vdd) - v(vss))/v(supply))
let load_db = db((v(load) - v(vss))/v(supply))
wrdata supply_tone.dat vdd_db load_db
.endc
.end

ophlna_diff rf bench: gain, noise figure and S11 at 1.5 GHz, each half on a matched source, the balun's loss and windings, balance, common-mode rejection, the centre tap's return, and the package's supply and ground return
.include ../../circuit/beta_bias.spice
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice
.include ../../circuit/decoupling.spice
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

Xdut rfin out_p out_n en byp vdd vss ophlna_diff

* MIXER LOAD
* once across the outputs, each side AC-coupled by a 2 pF MIM capacitor; 50 kOhm to vss
* sets the load's DC level
XCc_p out_p load_p sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n out_n load_n sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load_p load_n 1k
Cload load_p load_n 200f
Rdc_p load_p vss 50k
Rdc_n load_n vss 50k

* ONE HALF ON A MATCHED SOURCE
* One side of the circuit with its own bias leg, driven from a noiseless source through a
* lossless inductor that cancels its input reactance, with the source resistance set to the
* half's own input resistance: the differential version with an ideal balun matched to the
* halves. Its load is its share of the mixer input.
Vhalf_dd vdd_half 0 {vdd}
Vemf_half emf_half 0 dc 0 ac 1
Rs_half emf_half in_half 100 noisy=0
Lhalf in_half gate_half 40n
Xside_half gate_half out_half iref_half vcas_half en byp pd_half pd_b_half vdd_half 0 diff_side
XCdec_half vcas_half 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=1 m=1
Xbeta_half iref_half vdd_half pd_half pd_b_half vdd_half 0 beta_bias
XCc_half out_half load_half sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload_half load_half 0 500
Cload_half load_half 0 400f

* INPUT NETWORK ALONE
* The pad, Lg, the balun and Ctp between 50 Ohm and open secondary ends, for the balun's
* available gain: the open-circuit voltage, then the output impedance from a test current.
Vemf_in emf_in 0 dc 0 ac 1
Rs_in emf_in rfin_in 50
Cpad_in rfin_in 0 {cpad}
Xinput_alone rfin_in sp_in sn_in 0 0 diff_input
Itest_in sn_in sp_in dc 0 ac 0

* WINDINGS ALONE
* Two copies of the input balun, one for each winding, driven at one end with the other end
* grounded. The couplings to the other winding and the capacitors between the windings are
* set to zero before their analysis at the end; the halves' own coupling stays. 1 GOhm holds
* the open winding at DC.
Iprimary 0 primary dc 0 ac 0
Xprimary_alone primary 0 primary_sp primary_sn primary_ct 0 input_balun
Rprimary_open primary_ct 0 1g
Isecondary 0 secondary dc 0 ac 0
Xsecondary_alone secondary_p secondary_pn secondary 0 secondary_ct 0 input_balun
Rsecondary_open secondary_pn 0 1g

* COMMON-MODE TEST
* equal and opposite test currents into the two gates, each in its own analysis at the end
Icm_a 0 xdut.xamplifier.sp dc 0 ac 0
Icm_b 0 xdut.xamplifier.sn dc 0 ac 0

* CENTRE-TAP RETURN
* A second amplifier, on its own 50 Ohm, pad and mixer load, whose centre tap returns to
* ground through a source that is on only in its analysis at the end. It has its own supply
* and control resistors, so that none of its noise or decoupling reaches the first one.
Rs_ct rfin_ct 0 50
Cpad_ct rfin_ct 0 {cpad}
Ren_ct en_src en_ct 2k
Rbyp_ct byp_src byp_ct 2k
Vct ct_return 0 dc 0 ac 0
Vdd_ct vdd_ct 0 {vdd}
Xct_dut rfin_ct out_p_ct out_n_ct en_ct byp_ct ct_return vdd_ct 0 diff_amplifier
XCc_p_ct out_p_ct load_p_ct sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n_ct out_n_ct load_n_ct sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload_ct load_p_ct load_n_ct 1k
Cload_ct load_p_ct load_n_ct 200f
Rdc_p_ct load_p_ct 0 50k
Rdc_n_ct load_n_ct 0 50k

* M1 PROBE
* Extraction renames the halves' devices, so M1's operating point comes from one finger of
* the bench, held at half a's M1 terminal voltages and scaled to its 70 fingers. The 1 Ohm
* resistor carries the finger's drain noise to a node. Both halves are taken to sit at half
* a's operating point.
Vprobe_g probe_g 0 dc 0 ac 1
Vprobe_s probe_s 0 0
Vprobe_d probe_dc 0 0
Rprobe probe_dc probe_d 1
XMprobe probe_d probe_g probe_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* GD0 FINGER
* at M1's overdrive and zero VDS, as in the single-ended rf bench
Vzero_g zero_g 0 0
Vzero_s zero_s 0 0
XMzero zero_s zero_g zero_s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* CHANNEL AND GATE NOISE TRANSFER
* test currents in parallel with half a's channel and across its gate and source
Itest xdut.xamplifier.xside_a.xhalf.xcascode_d1 xdut.xamplifier.xside_a.s1 dc 0 ac 0
Igtest xdut.xamplifier.xside_a.xhalf.g1 xdut.xamplifier.xside_a.s1 dc 0 ac 0

* INDUCED GATE NOISE
* The single-ended bench's injection, once in each half with its own sources, so that the
* two halves' gate noise is uncorrelated. Every gain stays zero until the gate-noise
* analyses at the end.
Vgn_a gate_noise_a 0 0
Rgn_a gate_noise_a 0 1k
Fgn_a xdut.xamplifier.xside_a.xhalf.g1 xdut.xamplifier.xside_a.s1 Vgn_a 0
Vdr_a replica_a 0 0
Rdr_a replica_a 0 1k
Fdr_a xdut.xamplifier.xside_a.xhalf.xcascode_d1 xdut.xamplifier.xside_a.s1 Vdr_a 0
Fq_a 0 quadrature_a Vdr_a 1
Lq_a quadrature_a 0 1n
Gc_a xdut.xamplifier.xside_a.xhalf.g1 xdut.xamplifier.xside_a.s1 quadrature_a 0 0
Vgn_b gate_noise_b 0 0
Rgn_b gate_noise_b 0 1k
Fgn_b xdut.xamplifier.xside_b.xhalf.g1 xdut.xamplifier.xside_b.s1 Vgn_b 0
Vdr_b replica_b 0 0
Rdr_b replica_b 0 1k
Fdr_b xdut.xamplifier.xside_b.xhalf.xcascode_d1 xdut.xamplifier.xside_b.s1 Vdr_b 0
Fq_b 0 quadrature_b Vdr_b 1
Lq_b quadrature_b 0 1n
Gc_b xdut.xamplifier.xside_b.xhalf.g1 xdut.xamplifier.xside_b.s1 quadrature_b 0 0

.control
op
let side_a_ma = 1000*@l.xdut.xamplifier.xside_a.lld[i]
let side_b_ma = 1000*@l.xdut.xamplifier.xside_b.lld[i]
let core_ma = side_a_ma + side_b_ma
let half_ma = 1000*@l.xside_half.lld[i]
let ct_side_a_ma = 1000*@l.xct_dut.xside_a.lld[i]
let ct_side_b_ma = 1000*@l.xct_dut.xside_b.lld[i]
print side_a_ma side_b_ma core_ma half_ma ct_side_a_ma ct_side_b_ma

* GAIN, S11 AND BALANCE
ac lin 1 1.5g 1.5g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let gain_db = db((v(load_p) - v(load_n))/v(emf))
let gain_emf = mag((v(load_p) - v(load_n))/v(emf))
let s11_db = db((zin - 50)/(zin + 50))
let balance_db = db(v(out_p)/v(out_n))
let balance_deg = 180/pi*ph(-v(out_p)/v(out_n))
print gain_db gain_emf s11_db balance_db balance_deg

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
noise v(load_p, load_n) Vemf lin 1 1.5g 1.5g 1
let inoise_emf = inoise_spectrum
print inoise_emf
echo rs_ohm = 50
echo f0_hz = 1.5e9

* BALUN'S AVAILABLE GAIN
ac lin 1 1.5g 1.5g
let balun_voc = mag(v(sp_in) - v(sn_in))
print balun_voc
alter Vemf_in acmag = 0
alter Itest_in acmag = 1
ac lin 1 1.5g 1.5g
let balun_rout = real(v(sp_in) - v(sn_in))
print balun_rout
alter Itest_in acmag = 0
alter Vemf_in acmag = 1

* HALF ON A MATCHED SOURCE
* The inductor is set to cancel the half's input reactance at 1.5 GHz, then the source to
* its input resistance. Rs_half is 100 Ohm until then.
ac lin 1 1.5g 1.5g
let zgate = v(gate_half)*100/(v(emf_half) - v(in_half))
let half_reactance = imag(zgate)
print half_reactance
let lhalf_new = -half_reactance/(2*pi*1.5e9)
if lhalf_new < 1n
  let lhalf_new = 1n
end
print lhalf_new
alter Lhalf = $&lhalf_new
ac lin 1 1.5g 1.5g
let rin_half = real(v(in_half)*100/(v(emf_half) - v(in_half)))
alter Rs_half = $&rin_half
ac lin 1 1.5g 1.5g
let rs_half_ohm = @rs_half[resistance]
print rs_half_ohm
let zin_half = v(in_half)*rs_half_ohm/(v(emf_half) - v(in_half))
let half_s11_db = db((zin_half - rs_half_ohm)/(zin_half + rs_half_ohm))
print half_s11_db
noise v(load_half) Vemf_half lin 1 1.5g 1.5g 1
let inoise_half = inoise_spectrum
print inoise_half

* HALF A'S M1 TERMINALS
op
alter Vprobe_g dc = v(xdut.xamplifier.xside_a.xhalf.g1)
alter Vprobe_s dc = v(xdut.xamplifier.xside_a.s1)
alter Vprobe_d dc = v(xdut.xamplifier.xside_a.xhalf.xcascode_d1)
alter Vzero_g dc = v(xdut.xamplifier.xside_a.xhalf.g1)
alter Vzero_s dc = v(xdut.xamplifier.xside_a.s1)
op

* THRESHOLD SHIFT
let gds0_at_vgs = @m.xmzero.msky130_fd_pr__nfet_01v8[gds]
print gds0_at_vgs
let rise = v(xdut.xamplifier.xside_a.xhalf.xcascode_d1) - v(xdut.xamplifier.xside_a.s1) - @m.xmprobe.msky130_fd_pr__nfet_01v8[vdsat]
let shift = rise*@m.xmprobe.msky130_fd_pr__nfet_01v8[gds]/@m.xmprobe.msky130_fd_pr__nfet_01v8[gm]
let zero_gate = v(zero_g) + shift + @m.xmzero.msky130_fd_pr__nfet_01v8[vth] - @m.xmprobe.msky130_fd_pr__nfet_01v8[vth]
alter Vzero_g dc = zero_gate
op
let m1_vgs = v(xdut.xamplifier.xside_a.xhalf.g1) - v(xdut.xamplifier.xside_a.s1)
let m1_vds = v(xdut.xamplifier.xside_a.xhalf.xcascode_d1) - v(xdut.xamplifier.xside_a.s1)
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
echo m1_fingers = 70
echo probe_ohm = 1

* PROBE DRAIN NOISE
noise v(probe_d) Vprobe_g lin 1 1.5g 1.5g 1
let probe_noise = onoise.m.xmprobe.msky130_fd_pr__nfet_01v8.id
let temp_c = @rgn_a[temp]
print probe_noise temp_c

* M1'S GATE NOISE
let m1_cgate = @m.xmprobe.msky130_fd_pr__nfet_01v8[cgg] + @m.xmprobe.msky130_fd_pr__nfet_01v8[cgso]
let m1_cgate = 70*(m1_cgate + @m.xmprobe.msky130_fd_pr__nfet_01v8[cgdo] + @m.xmprobe.msky130_fd_pr__nfet_01v8[cgbo])
let m1_gd0 = 70*@m.xmzero.msky130_fd_pr__nfet_01v8[gds]
let m1_drain_density = 70*(probe_noise*(1 + @m.xmprobe.msky130_fd_pr__nfet_01v8[gds]))^2
let gate_c = 0.395

* INJECTION SIZE
let kt = boltz*(@rgn_a[temp] - kelvin)
let gate_gamma = m1_drain_density/(4*kt*m1_gd0)
let gate_gg = (2*pi*1.5g*m1_cgate)^2/(5*m1_gd0)
alter Rgn_a = 1/(2*gate_gamma*gate_gg)
alter Rgn_b = 1/(2*gate_gamma*gate_gg)
alter Rdr_a = 4*kt/m1_drain_density
alter Rdr_b = 4*kt/m1_drain_density
let gate_fgn = sqrt(1 - gate_c^2)
let gate_gc = gate_c*sqrt(2/5)*m1_cgate/(m1_gd0*1n)
alter Fgn_a gain = gate_fgn
alter Fgn_b gain = gate_fgn
alter Fdr_a gain = 1
alter Fdr_b gain = 1
alter Gc_a gain = gate_gc
alter Gc_b gain = gate_gc
print gate_c gate_gamma

* GATE NOISE, CORRELATED
noise v(load_p, load_n) Vemf lin 1 1.5g 1.5g 1
let inoise_gate = inoise_spectrum
print inoise_gate

* DRAIN NOISE REPLICA
alter Fgn_a gain = 0
alter Fgn_b gain = 0
alter Gc_a gain = 0
alter Gc_b gain = 0
noise v(load_p, load_n) Vemf lin 1 1.5g 1.5g 1
let inoise_replica = inoise_spectrum
print inoise_replica

* GATE NOISE, UNCORRELATED
alter Fdr_a gain = 0
alter Fdr_b gain = 0
alter Fgn_a gain = 1
alter Fgn_b gain = 1
noise v(load_p, load_n) Vemf lin 1 1.5g 1.5g 1
let inoise_gate_uncorrelated = inoise_spectrum
print inoise_gate_uncorrelated
alter Fgn_a gain = 0
alter Fgn_b gain = 0

* CHANNEL AND GATE TRANSFER
alter Vemf acmag = 0
alter Itest acmag = 1
ac lin 1 1.5g 1.5g
let channel_transfer_ohm = mag(v(load_p) - v(load_n))
print channel_transfer_ohm
alter Itest acmag = 0
alter Igtest acmag = 1
ac lin 1 1.5g 1.5g
let gate_transfer_ohm = mag(v(load_p) - v(load_n))
print gate_transfer_ohm
alter Igtest acmag = 0

* COMMON-MODE REJECTION
* The output and the gate voltages under opposite currents, then under equal ones, for the
* gains referred to the gates' differential and common-mode voltages
alter Vemf acmag = 0
alter Icm_a acmag = 1m
alter Icm_b acmag = 1m
alter Icm_b acphase = 180
ac lin 1 1.5g 1.5g
let vout_dm = mag(v(load_p) - v(load_n))
let vgate_dm = mag(v(xdut.xamplifier.sp) - v(xdut.xamplifier.sn))
print vout_dm vgate_dm
alter Icm_b acphase = 0
ac lin 1 1.5g 1.5g
let vout_cm = mag(v(load_p) - v(load_n))
let vgate_cm = mag((v(xdut.xamplifier.sp) + v(xdut.xamplifier.sn))/2)
let vgate_cm_dm = mag(v(xdut.xamplifier.sp) - v(xdut.xamplifier.sn))
print vout_cm vgate_cm vgate_cm_dm
alter Icm_a acmag = 0
alter Icm_b acmag = 0

* CENTRE-TAP RETURN
alter Vct acmag = 1
ac lin 1 1.5g 1.5g
let ct_out = mag(v(load_p_ct) - v(load_n_ct))
print ct_out
alter Vct acmag = 0

* WINDINGS ALONE
* The mutual inductances read back as zero only after the analysis that follows the alter.
alter @k.xprimary_alone.xwindings.kpa[k] = 0
alter @k.xprimary_alone.xwindings.kpb[k] = 0
alter @c.xprimary_alone.xwindings.cw_p[capacitance] = 0
alter @c.xprimary_alone.xwindings.cw_n[capacitance] = 0
alter @k.xsecondary_alone.xwindings.kpa[k] = 0
alter @k.xsecondary_alone.xwindings.kpb[k] = 0
alter @c.xsecondary_alone.xwindings.cw_p[capacitance] = 0
alter @c.xsecondary_alone.xwindings.cw_n[capacitance] = 0
alter Iprimary acmag = 1
alter Isecondary acmag = 1
ac lin 600 50meg 30g
let windings_mutual_h = abs(@k.xprimary_alone.xwindings.kpa[k]) + abs(@k.xprimary_alone.xwindings.kpb[k])
let windings_mutual_h = windings_mutual_h + abs(@k.xsecondary_alone.xwindings.kpa[k])
let windings_mutual_h = windings_mutual_h + abs(@k.xsecondary_alone.xwindings.kpb[k])
let windings_between_f = @c.xprimary_alone.xwindings.cw_p[capacitance] + @c.xprimary_alone.xwindings.cw_n[capacitance]
let windings_between_f = windings_between_f + @c.xsecondary_alone.xwindings.cw_p[capacitance]
let windings_between_f = windings_between_f + @c.xsecondary_alone.xwindings.cw_n[capacitance]
print windings_mutual_h windings_between_f
let primary_re = real(v(primary))
let primary_im = imag(v(primary))
let secondary_re = real(v(secondary))
let secondary_im = imag(v(secondary))
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata windings.dat primary_re primary_im secondary_re secondary_im

alter Vemf acmag = 1

* GROUND RETURN OF 0.5 NH
alter Lground = 0.5n
ac lin 1 1.5g 1.5g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11_ground_db = db((zin - 50)/(zin + 50))
let gain_ground_db = db((v(load_p) - v(load_n))/v(emf))
print s11_ground_db gain_ground_db

* GROUND RETURN OF 0.2 NH
alter Lground = 0.2n
ac lin 1 1.5g 1.5g
let zin = v(rfin)/((v(emf) - v(rfin))/50)
let s11_ground_low_db = db((zin - 50)/(zin + 50))
let gain_ground_low_db = db((v(load_p) - v(load_n))/v(emf))
print s11_ground_low_db gain_ground_low_db
alter Lground = 1f

* SUPPLY OF 1 NH AND 0.5 OHM
alter Rsupply = 0.5
alter Lsupply = 1n
ac lin 1 1.5g 1.5g
let gain_supply_db = db((v(load_p) - v(load_n))/v(emf))
print gain_supply_db

* SUPPLY TONE
* from the supply pin to the chip's vdd and to the mixer input; the post step takes the
* worst of the sweep
alter Vemf acmag = 0
alter Vdd acmag = 1
ac lin 1 1.5g 1.5g
let tone_vdd_db = db((v(vdd) - v(vss))/v(supply))
let tone_load_db = db((v(load_p) - v(load_n))/v(supply))
print tone_vdd_db tone_load_db
set wr_singlescale
set wr_vecnames
ac lin 291 0.1g 3g
let vdd_db = db((v(vdd) - v(vss))/v(supply))
let load_db = db((v(load_p) - v(load_n))/v(supply))
wrdata supply_tone.dat vdd_db load_db
.endc
.end

ophlna_diff wake bench: six copies with their sequencers, both enable phases at hold settings 0, 1 and 3
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice
.include ../seq_bank_cosim.spice

* ONE COPY
* source, pad, LNA and the mixer input across the AC-coupled outputs
.subckt wake_copy emf bias_en bypass load_p load_n vdd
Rs emf rfin 50
Cpad rfin 0 0.5p
Xdut rfin out_p out_n bias_en bypass vdd 0 ophlna_diff
XCc_p out_p load_p sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n out_n load_n sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load_p load_n 1k
Cload load_p load_n 200f
* The coupling capacitors leave both load nodes floating, so 50 kOhm to ground sets their
* DC level. Across the outputs the pair is 100 kOhm beside 1 kOhm, at most 0.09 dB of gain.
Rdc_p load_p 0 50k
Rdc_n load_n 0 50k
.ends wake_copy

* SUPPLIES
* one source for each copy, so the power is per copy
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Vdd6 vdd6 0 {vdd}

* CLOCK AND RESET
* 26 MHz with 0.5 ns edges; rising edges cross mid-supply at 10.25 ns + k 38.4615 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 18.73n 38.4615n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
Rrst rst_src rst_n 1k

* ENABLES
* 1 ns before and 1 ns after the clock edge at 48.71 ns
Ven_early en_early_src 0 pwl(0 0 47.4615n 0 47.9615n {vdd})
Ren_early en_early_src en_early 1k
Ven_late en_late_src 0 pwl(0 0 49.4615n 0 49.9615n {vdd})
Ren_late en_late_src en_late 1k

* HOLD LEVELS
Rhold_low hold_low 0 1k
Rhold_high hold_high vdd1 1k

* RF SOURCES
* 2 mV EMF at 1.5 GHz, as in the single-ended bench. The phases put each copy's EMF at 0,
* 90, 30, 120, 60 and 150 degrees when its bypass output falls (87.57, 126.04, 126.04,
* 164.50, 202.96 and 241.40 ns at every corner), so the six releases meet the carrier 30
* degrees apart and each setting's pair 90 degrees apart.
Vemf1 emf1 0 dc 0 sin(0 2m 1.5g 0 0 230)
Vemf2 emf2 0 dc 0 sin(0 2m 1.5g 0 0 71)
Vemf3 emf3 0 dc 0 sin(0 2m 1.5g 0 0 11)
Vemf4 emf4 0 dc 0 sin(0 2m 1.5g 0 0 212)
Vemf5 emf5 0 dc 0 sin(0 2m 1.5g 0 0 262)
Vemf6 emf6 0 dc 0 sin(0 2m 1.5g 0 0 114)

* SEQUENCERS
* copies 1 and 2 at setting 0, which is run but not supported, copies 3 and 4 at the
* shortest supported setting (1), copies 5 and 6 at the longest (3). Each sequencer drives
* both halves of its copy.
Xseq clk rst_n en_early en_late en_early en_late en_early en_late
+ hold_low hold_low hold_low hold_low hold_low hold_high hold_low hold_high
+ hold_high hold_high hold_high hold_high
+ bias_en1 bypass1 ready1 bias_en2 bypass2 ready2 bias_en3 bypass3 ready3
+ bias_en4 bypass4 ready4 bias_en5 bypass5 ready5 bias_en6 bypass6 ready6 vdd1 0 seq_bank_cosim
Cready1 ready1 0 5f
Cready2 ready2 0 5f
Cready3 ready3 0 5f
Cready4 ready4 0 5f
Cready5 ready5 0 5f
Cready6 ready6 0 5f

X1 emf1 bias_en1 bypass1 load_p1 load_n1 vdd1 wake_copy
X2 emf2 bias_en2 bypass2 load_p2 load_n2 vdd2 wake_copy
X3 emf3 bias_en3 bypass3 load_p3 load_n3 vdd3 wake_copy
X4 emf4 bias_en4 bypass4 load_p4 load_n4 vdd4 wake_copy
X5 emf5 bias_en5 bypass5 load_p5 load_n5 vdd5 wake_copy
X6 emf6 bias_en6 bypass6 load_p6 load_n6 vdd6 wake_copy

* KLU and the tolerances of the single-ended wake bench
.options klu abstol=1e-10 vntol=1e-5

.control
* ten digits, so the linearized time steps read back exactly equal
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(load_p1) v(load_p2) v(load_p3) v(load_p4) v(load_p5) v(load_p6)
+ v(load_n1) v(load_n2) v(load_n3) v(load_n4) v(load_n5) v(load_n6)
+ v(bypass1) v(bypass2) v(bypass3) v(bypass4) v(bypass5) v(bypass6)
+ v(ready1) v(ready2) v(ready3) v(ready4) v(ready5) v(ready6)
+ i(Vdd1) i(Vdd2) i(Vdd3) i(Vdd4) i(Vdd5) i(Vdd6) v(vdd1)
+ v(x1.xdut.xamplifier.xside_a.xhalf.g1) v(x2.xdut.xamplifier.xside_a.xhalf.g1) v(x3.xdut.xamplifier.xside_a.xhalf.g1)
+ v(x4.xdut.xamplifier.xside_a.xhalf.g1) v(x5.xdut.xamplifier.xside_a.xhalf.g1) v(x6.xdut.xamplifier.xside_a.xhalf.g1)
+ v(x1.xdut.xamplifier.xside_b.xhalf.g1) v(x2.xdut.xamplifier.xside_b.xhalf.g1) v(x3.xdut.xamplifier.xside_b.xhalf.g1)
+ v(x4.xdut.xamplifier.xside_b.xhalf.g1) v(x5.xdut.xamplifier.xside_b.xhalf.g1) v(x6.xdut.xamplifier.xside_b.xhalf.g1)
+ v(x1.xdut.xamplifier.xside_a.xhalf.vb) v(x2.xdut.xamplifier.xside_a.xhalf.vb) v(x3.xdut.xamplifier.xside_a.xhalf.vb)
+ v(x4.xdut.xamplifier.xside_a.xhalf.vb) v(x5.xdut.xamplifier.xside_a.xhalf.vb) v(x6.xdut.xamplifier.xside_a.xhalf.vb)
+ v(x1.xdut.xamplifier.xside_b.xhalf.vb) v(x2.xdut.xamplifier.xside_b.xhalf.vb) v(x3.xdut.xamplifier.xside_b.xhalf.vb)
+ v(x4.xdut.xamplifier.xside_b.xhalf.vb) v(x5.xdut.xamplifier.xside_b.xhalf.vb) v(x6.xdut.xamplifier.xside_b.xhalf.vb)
+ i(l.x1.xdut.xamplifier.xside_a.lld) i(l.x2.xdut.xamplifier.xside_a.lld) i(l.x3.xdut.xamplifier.xside_a.lld)
+ i(l.x4.xdut.xamplifier.xside_a.lld) i(l.x5.xdut.xamplifier.xside_a.lld) i(l.x6.xdut.xamplifier.xside_a.lld)
+ i(l.x1.xdut.xamplifier.xside_b.lld) i(l.x2.xdut.xamplifier.xside_b.lld) i(l.x3.xdut.xamplifier.xside_b.lld)
+ i(l.x4.xdut.xamplifier.xside_b.lld) i(l.x5.xdut.xamplifier.xside_b.lld) i(l.x6.xdut.xamplifier.xside_b.lld)
+ v(x3.xdut.xamplifier.xside_a.xhalf.byp) v(x3.xdut.xamplifier.xside_a.xhalf.byp_b)
* time step and record of the single-ended bench: one linearized sample is 1/24 of a
* carrier period, and the record ends about five Rbig (Cblk + Cgs) time constants after
* the last release
tran 27.7778p 900n 0 27.7778p
meas tran supply_v avg v(vdd1) from=800n to=900n

* SWITCH GATE RAMPS
* half a of copy 3 at its release, 10 to 90% of the supply
let ramp_low = 0.1*supply_v
let ramp_high = 0.9*supply_v
meas tran switch_n_fall trig v(x3.xdut.xamplifier.xside_a.xhalf.byp) val=$&ramp_high fall=last targ v(x3.xdut.xamplifier.xside_a.xhalf.byp) val=$&ramp_low fall=last
meas tran switch_p_rise trig v(x3.xdut.xamplifier.xside_a.xhalf.byp_b) val=$&ramp_low rise=last targ v(x3.xdut.xamplifier.xside_a.xhalf.byp_b) val=$&ramp_high rise=last
let switch_n_fall_ns = 1e9*switch_n_fall
let switch_p_rise_ns = 1e9*switch_p_rise
print switch_n_fall_ns switch_p_rise_ns

* RECORD
* each half's stack current is the DC current of its Ld
linearize
let outp1 = v(load_p1)
let outp2 = v(load_p2)
let outp3 = v(load_p3)
let outp4 = v(load_p4)
let outp5 = v(load_p5)
let outp6 = v(load_p6)
let outn1 = v(load_n1)
let outn2 = v(load_n2)
let outn3 = v(load_n3)
let outn4 = v(load_n4)
let outn5 = v(load_n5)
let outn6 = v(load_n6)
let byp1 = v(bypass1)
let byp2 = v(bypass2)
let byp3 = v(bypass3)
let byp4 = v(bypass4)
let byp5 = v(bypass5)
let byp6 = v(bypass6)
let rdy1 = v(ready1)
let rdy2 = v(ready2)
let rdy3 = v(ready3)
let rdy4 = v(ready4)
let rdy5 = v(ready5)
let rdy6 = v(ready6)
let g1a1 = v(x1.xdut.xamplifier.xside_a.xhalf.g1)
let g1a2 = v(x2.xdut.xamplifier.xside_a.xhalf.g1)
let g1a3 = v(x3.xdut.xamplifier.xside_a.xhalf.g1)
let g1a4 = v(x4.xdut.xamplifier.xside_a.xhalf.g1)
let g1a5 = v(x5.xdut.xamplifier.xside_a.xhalf.g1)
let g1a6 = v(x6.xdut.xamplifier.xside_a.xhalf.g1)
let g1b1 = v(x1.xdut.xamplifier.xside_b.xhalf.g1)
let g1b2 = v(x2.xdut.xamplifier.xside_b.xhalf.g1)
let g1b3 = v(x3.xdut.xamplifier.xside_b.xhalf.g1)
let g1b4 = v(x4.xdut.xamplifier.xside_b.xhalf.g1)
let g1b5 = v(x5.xdut.xamplifier.xside_b.xhalf.g1)
let g1b6 = v(x6.xdut.xamplifier.xside_b.xhalf.g1)
let vba1 = v(x1.xdut.xamplifier.xside_a.xhalf.vb)
let vba2 = v(x2.xdut.xamplifier.xside_a.xhalf.vb)
let vba3 = v(x3.xdut.xamplifier.xside_a.xhalf.vb)
let vba4 = v(x4.xdut.xamplifier.xside_a.xhalf.vb)
let vba5 = v(x5.xdut.xamplifier.xside_a.xhalf.vb)
let vba6 = v(x6.xdut.xamplifier.xside_a.xhalf.vb)
let vbb1 = v(x1.xdut.xamplifier.xside_b.xhalf.vb)
let vbb2 = v(x2.xdut.xamplifier.xside_b.xhalf.vb)
let vbb3 = v(x3.xdut.xamplifier.xside_b.xhalf.vb)
let vbb4 = v(x4.xdut.xamplifier.xside_b.xhalf.vb)
let vbb5 = v(x5.xdut.xamplifier.xside_b.xhalf.vb)
let vbb6 = v(x6.xdut.xamplifier.xside_b.xhalf.vb)
let idd1 = -i(Vdd1)
let idd2 = -i(Vdd2)
let idd3 = -i(Vdd3)
let idd4 = -i(Vdd4)
let idd5 = -i(Vdd5)
let idd6 = -i(Vdd6)
let ia1 = i(l.x1.xdut.xamplifier.xside_a.lld)
let ia2 = i(l.x2.xdut.xamplifier.xside_a.lld)
let ia3 = i(l.x3.xdut.xamplifier.xside_a.lld)
let ia4 = i(l.x4.xdut.xamplifier.xside_a.lld)
let ia5 = i(l.x5.xdut.xamplifier.xside_a.lld)
let ia6 = i(l.x6.xdut.xamplifier.xside_a.lld)
let ib1 = i(l.x1.xdut.xamplifier.xside_b.lld)
let ib2 = i(l.x2.xdut.xamplifier.xside_b.lld)
let ib3 = i(l.x3.xdut.xamplifier.xside_b.lld)
let ib4 = i(l.x4.xdut.xamplifier.xside_b.lld)
let ib5 = i(l.x5.xdut.xamplifier.xside_b.lld)
let ib6 = i(l.x6.xdut.xamplifier.xside_b.lld)
wrdata wake.dat outp1 outn1 byp1 rdy1 g1a1 g1b1 vba1 vbb1 idd1 ia1 ib1
+ outp2 outn2 byp2 rdy2 g1a2 g1b2 vba2 vbb2 idd2 ia2 ib2
+ outp3 outn3 byp3 rdy3 g1a3 g1b3 vba3 vbb3 idd3 ia3 ib3
+ outp4 outn4 byp4 rdy4 g1a4 g1b4 vba4 vbb4 idd4 ia4 ib4
+ outp5 outn5 byp5 rdy5 g1a5 g1b5 vba5 vbb5 idd5 ia5 ib5
+ outp6 outn6 byp6 rdy6 g1a6 g1b6 vba6 vbb6 idd6 ia6 ib6
echo f0_hz = 1.5e9
echo emf_amplitude_v = 2e-3
echo copies = 6
echo shortest_supported_hold = 1
echo copy1_en_ns = 47.7115
echo copy2_en_ns = 49.7115
echo copy3_en_ns = 47.7115
echo copy4_en_ns = 49.7115
echo copy5_en_ns = 47.7115
echo copy6_en_ns = 49.7115
echo copy1_hold = 0
echo copy2_hold = 0
echo copy3_hold = 1
echo copy4_hold = 1
echo copy5_hold = 3
echo copy6_hold = 3
.endc
.end

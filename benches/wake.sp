ophlna wake bench: six copies with their sequencers, both enable phases at hold settings 0, 1 and 3
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice
.include seq_bank_cosim.spice

* ONE COPY
* source, pad, LNA and the AC-coupled mixer load
.subckt wake_copy emf bias_en bypass load vdd
Rs emf rfin 50
Cpad rfin 0 0.5p
Xdut rfin rfout bias_en bypass vdd 0 ophlna
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f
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
* 2 mV EMF at 1.5 GHz, far below compression. The phases put each copy's carrier at 0, 90,
* 30, 120, 60 and 150 degrees when its bypass output falls (87.57, 126.04, 126.04, 164.50,
* 202.96 and 241.40 ns at every corner), so the six releases meet the carrier 30 degrees
* apart and each setting's pair 90 degrees apart.
Vemf1 emf1 0 dc 0 sin(0 2m 1.5g 0 0 230)
Vemf2 emf2 0 dc 0 sin(0 2m 1.5g 0 0 71)
Vemf3 emf3 0 dc 0 sin(0 2m 1.5g 0 0 11)
Vemf4 emf4 0 dc 0 sin(0 2m 1.5g 0 0 212)
Vemf5 emf5 0 dc 0 sin(0 2m 1.5g 0 0 262)
Vemf6 emf6 0 dc 0 sin(0 2m 1.5g 0 0 114)

* SEQUENCERS
* copies 1 and 2 at setting 0, which is run but not supported, copies 3 and 4 at the
* shortest supported setting (1), copies 5 and 6 at the longest (3)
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

X1 emf1 bias_en1 bypass1 load1 vdd1 wake_copy
X2 emf2 bias_en2 bypass2 load2 vdd2 wake_copy
X3 emf3 bias_en3 bypass3 load3 vdd3 wake_copy
X4 emf4 bias_en4 bypass4 load4 vdd4 wake_copy
X5 emf5 bias_en5 bypass5 load5 vdd5 wake_copy
X6 emf6 bias_en6 bypass6 load6 vdd6 wake_copy

* KLU, and tolerances of 10 uV and 100 pA against an envelope of tens of mV on the load,
* cut the CPU time by about 40% and moved no wake-up figure by more than 0.01 dB or 0.7 ns
* at tt and ss_cold
.options klu abstol=1e-10 vntol=1e-5

.control
* ten digits, so the linearized time steps read back exactly equal
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(load1) v(load2) v(load3) v(load4) v(load5) v(load6)
+ v(bypass1) v(bypass2) v(bypass3) v(bypass4) v(bypass5) v(bypass6)
+ v(ready1) v(ready2) v(ready3) v(ready4) v(ready5) v(ready6)
+ i(Vdd1) i(Vdd2) i(Vdd3) i(Vdd4) i(Vdd5) i(Vdd6) v(vdd1)
+ v(x1.xdut.xcore.g1) v(x2.xdut.xcore.g1) v(x3.xdut.xcore.g1)
+ v(x4.xdut.xcore.g1) v(x5.xdut.xcore.g1) v(x6.xdut.xcore.g1)
+ v(x1.xdut.xcore.vb) v(x2.xdut.xcore.vb) v(x3.xdut.xcore.vb)
+ v(x4.xdut.xcore.vb) v(x5.xdut.xcore.vb) v(x6.xdut.xcore.vb)
+ v(x3.xdut.xcore.byp) v(x3.xdut.xcore.byp_b)
* The last release (setting 3, late phase) comes about 240 ns in, so the record ends
* about five Rbig (Cblk + Cgs) time constants after it. The largest step is one linearized
* sample (24 a carrier period). On the schematic it moved the envelope figures by at most
* 0.04 dB against 20 ps; with 10 ps the extracted core ran past 30 minutes at tt.
tran 27.7778p 900n 0 27.7778p
meas tran supply_v avg v(vdd1) from=800n to=900n

* SWITCH GATE RAMPS
* copy 3 at its release, 10 to 90% of the supply
let ramp_low = 0.1*supply_v
let ramp_high = 0.9*supply_v
meas tran switch_n_fall trig v(x3.xdut.xcore.byp) val=$&ramp_high fall=last targ v(x3.xdut.xcore.byp) val=$&ramp_low fall=last
meas tran switch_p_rise trig v(x3.xdut.xcore.byp_b) val=$&ramp_low rise=last targ v(x3.xdut.xcore.byp_b) val=$&ramp_high rise=last
let switch_n_fall_ns = 1e9*switch_n_fall
let switch_p_rise_ns = 1e9*switch_p_rise
print switch_n_fall_ns switch_p_rise_ns

linearize
let out1 = v(load1)
let out2 = v(load2)
let out3 = v(load3)
let out4 = v(load4)
let out5 = v(load5)
let out6 = v(load6)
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
let g11 = v(x1.xdut.xcore.g1)
let g12 = v(x2.xdut.xcore.g1)
let g13 = v(x3.xdut.xcore.g1)
let g14 = v(x4.xdut.xcore.g1)
let g15 = v(x5.xdut.xcore.g1)
let g16 = v(x6.xdut.xcore.g1)
let vb1 = v(x1.xdut.xcore.vb)
let vb2 = v(x2.xdut.xcore.vb)
let vb3 = v(x3.xdut.xcore.vb)
let vb4 = v(x4.xdut.xcore.vb)
let vb5 = v(x5.xdut.xcore.vb)
let vb6 = v(x6.xdut.xcore.vb)
let idd1 = -i(Vdd1)
let idd2 = -i(Vdd2)
let idd3 = -i(Vdd3)
let idd4 = -i(Vdd4)
let idd5 = -i(Vdd5)
let idd6 = -i(Vdd6)
wrdata wake.dat out1 byp1 rdy1 g11 vb1 idd1 out2 byp2 rdy2 g12 vb2 idd2
+ out3 byp3 rdy3 g13 vb3 idd3 out4 byp4 rdy4 g14 vb4 idd4
+ out5 byp5 rdy5 g15 vb5 idd5 out6 byp6 rdy6 g16 vb6 idd6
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

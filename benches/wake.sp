ophlna wake bench: four copies with their sequencers, both enable phases at the shortest and longest hold
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice
.include seq_quad_cosim.spice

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

* CLOCK AND RESET
* 26 MHz with 0.5 ns edges; rising edges cross mid-supply at 10.25 ns + k 38.4615 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 18.73n 38.4615n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
Rrst rst_src rst_n 1k

* ENABLES
* 1 ns before and 1 ns after the clock edge at 87.17 ns
Ven_early en_early_src 0 pwl(0 0 85.92n 0 86.42n {vdd})
Ren_early en_early_src en_early 1k
Ven_late en_late_src 0 pwl(0 0 87.92n 0 88.42n {vdd})
Ren_late en_late_src en_late 1k

* HOLD LEVELS
Rhold_low hold_low 0 1k
Rhold_high hold_high vdd1 1k

* RF SOURCE
* 2 mV EMF at 1.5 GHz, far below compression
Vemf emf 0 dc 0 sin(0 2m 1.5g)

* SEQUENCERS
* copies 1 and 2 at the shortest supported setting (1), copies 3 and 4 at the longest (3)
Xseq clk rst_n en_early en_late en_early en_late hold_low hold_high hold_low hold_high
+ hold_high hold_high hold_high hold_high bias_en1 bypass1 ready1 bias_en2 bypass2 ready2
+ bias_en3 bypass3 ready3 bias_en4 bypass4 ready4 vdd1 0 seq_quad_cosim
Cready1 ready1 0 5f
Cready2 ready2 0 5f
Cready3 ready3 0 5f
Cready4 ready4 0 5f

X1 emf bias_en1 bypass1 load1 vdd1 wake_copy
X2 emf bias_en2 bypass2 load2 vdd2 wake_copy
X3 emf bias_en3 bypass3 load3 vdd3 wake_copy
X4 emf bias_en4 bypass4 load4 vdd4 wake_copy

.control
* ten digits, so the linearized time steps read back exactly equal
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(load1) v(load2) v(load3) v(load4) v(bypass1) v(bypass2) v(bypass3) v(bypass4)
+ v(ready1) v(ready2) v(ready3) v(ready4) i(Vdd1) i(Vdd2) i(Vdd3) i(Vdd4) v(vdd1)
+ v(x1.xdut.xcore.g1) v(x2.xdut.xcore.g1) v(x3.xdut.xcore.g1) v(x4.xdut.xcore.g1)
+ v(x1.xdut.xcore.vb) v(x2.xdut.xcore.vb) v(x3.xdut.xcore.vb) v(x4.xdut.xcore.vb)
+ v(x1.xdut.vcas) v(x2.xdut.vcas) v(x3.xdut.vcas) v(x4.xdut.vcas)
tran 27.7778p 900n 0 20p
meas tran supply_v avg v(vdd1) from=800n to=900n
linearize
let out1 = v(load1)
let out2 = v(load2)
let out3 = v(load3)
let out4 = v(load4)
let byp1 = v(bypass1)
let byp2 = v(bypass2)
let byp3 = v(bypass3)
let byp4 = v(bypass4)
let rdy1 = v(ready1)
let rdy2 = v(ready2)
let rdy3 = v(ready3)
let rdy4 = v(ready4)
let g11 = v(x1.xdut.xcore.g1)
let g12 = v(x2.xdut.xcore.g1)
let g13 = v(x3.xdut.xcore.g1)
let g14 = v(x4.xdut.xcore.g1)
let vb1 = v(x1.xdut.xcore.vb)
let vb2 = v(x2.xdut.xcore.vb)
let vb3 = v(x3.xdut.xcore.vb)
let vb4 = v(x4.xdut.xcore.vb)
let vcas1 = v(x1.xdut.vcas)
let vcas2 = v(x2.xdut.vcas)
let vcas3 = v(x3.xdut.vcas)
let vcas4 = v(x4.xdut.vcas)
let idd1 = -i(Vdd1)
let idd2 = -i(Vdd2)
let idd3 = -i(Vdd3)
let idd4 = -i(Vdd4)
wrdata wake.dat out1 byp1 rdy1 g11 vb1 vcas1 idd1 out2 byp2 rdy2 g12 vb2 vcas2 idd2
+ out3 byp3 rdy3 g13 vb3 vcas3 idd3 out4 byp4 rdy4 g14 vb4 vcas4 idd4
echo f0_hz = 1.5e9
echo emf_amplitude_v = 2e-3
echo copy1_en_ns = 86.17
echo copy2_en_ns = 88.17
echo copy3_en_ns = 86.17
echo copy4_en_ns = 88.17
echo copy1_hold = 1
echo copy2_hold = 1
echo copy3_hold = 3
echo copy4_hold = 3
.endc
.end

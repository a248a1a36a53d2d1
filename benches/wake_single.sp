ophlna single wake-up: one copy with its sequencer at the shortest supported hold setting
.include ../circuit/lna_core.spice
.include ../circuit/ophlna.spice
.include seq_bank_cosim.spice

* SUPPLY, CLOCK AND RESET
* as in the six-copy wake bench: 26 MHz with 0.5 ns edges, enable 1 ns before the clock
* edge at 48.71 ns
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 18.73n 38.4615n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 20n 0 20.5n {vdd})
Rrst rst_src rst_n 1k
Ven en_src 0 pwl(0 0 47.4615n 0 47.9615n {vdd})
Ren en_src en 1k
Rhold_low hold_low 0 1k
Rhold_high hold_high vdd 1k

* SEQUENCER
* the bank's first sequencer at setting 1; the other five stay asleep and drive nothing
Xseq clk rst_n en hold_low hold_low hold_low hold_low hold_low
+ hold_low hold_high hold_low hold_low hold_low hold_low hold_low hold_low
+ hold_low hold_low hold_low hold_low
+ bias_en bypass ready idle_bias_en2 idle_bypass2 idle_ready2 idle_bias_en3 idle_bypass3 idle_ready3
+ idle_bias_en4 idle_bypass4 idle_ready4 idle_bias_en5 idle_bypass5 idle_ready5
+ idle_bias_en6 idle_bypass6 idle_ready6 vdd 0 seq_bank_cosim
Cready ready 0 5f

* LNA, SOURCE AND LOAD
* 2 mV EMF, the carrier at 90 degrees at the release as in copy 3 of the six-copy bench
Vemf emf 0 dc 0 sin(0 2m 1.5g 0 0 11)
Rs emf rfin 50
Cpad rfin 0 0.5p
Xdut rfin rfout bias_en bypass vdd 0 ophlna
XCc rfout load sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load 0 1k
Cload load 0 200f

* KLU, and tolerances of 10 uV and 100 pA against an envelope of tens of mV on the load,
* cut the CPU time by about 40% and moved no wake-up figure by more than 0.01 dB or 0.7 ns
* at tt and ss_cold
.options klu abstol=1e-10 vntol=1e-5

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(load) v(bypass) v(ready) v(xdut.xcore.g1) v(xdut.xcore.vb) i(Vdd) v(vdd)
tran 27.7778p 900n 0 27.7778p
meas tran supply_v avg v(vdd) from=800n to=900n
linearize
let out1 = v(load)
let byp1 = v(bypass)
let rdy1 = v(ready)
let g11 = v(xdut.xcore.g1)
let vb1 = v(xdut.xcore.vb)
let idd1 = -i(Vdd)
wrdata wake.dat out1 byp1 rdy1 g11 vb1 idd1
echo f0_hz = 1.5e9
echo emf_amplitude_v = 2e-3
echo copies = 1
echo shortest_supported_hold = 1
echo copy1_en_ns = 47.7115
echo copy1_hold = 1
.endc
.end

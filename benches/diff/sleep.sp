ophlna_diff sleep bench: supply current powered down, clock running, routed sequencer on vdd
.include ../../circuit/balun.spice
.include ../../circuit/ophlna_diff.spice
.include ../../build/flow/ophlna_seq_routed.spice
* gear, because trapezoidal integration rings on the supply current by about 1 uA
.options method=gear

Vdd vdd 0 {vdd}

* CLOCK AND CONTROLS
* 26 MHz keeps running through sleep; en is low, rst_n high, hold at its longest setting
Vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 18.73n 38.4615n)
Rclk clk_src clk 50
Ven en_src 0 0
Ren en_src en 1k
Vrst rst_src 0 {vdd}
Rrst rst_src rst_n 1k
Rhold0 hold0 vdd 1k
Rhold1 hold1 vdd 1k

* ROUTED SEQUENCER AS THE KIT'S TRANSISTORS WITH ITS WIRE CAPACITANCE
* one sequencer drives both halves
Xseq clk rst_n en hold0 hold1 bias_en bypass ready vdd 0 ophlna_seq

* LNA WITH ITS SOURCE AND LOAD
Vemf emf 0 0
Rs emf rfin 50
Cpad rfin 0 0.5p
Xdut rfin out_p out_n bias_en bypass vdd 0 ophlna_diff
XCc_p out_p load_p sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
XCc_n out_n load_n sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1
Rload load_p load_n 1k
Cload load_p load_n 200f
Rdc_p load_p 0 50k
Rdc_n load_n 0 50k
Cready ready 0 5f

.control
save i(Vdd)
tran 50p 1005n 0 100p
* twenty whole clock periods after the first six
meas tran isleep avg i(Vdd) from=235.77n to=1005n
let idd_ua = -1e6*isleep
print idd_ua
.endc
.end

.subckt seq_bank_cosim clk rst_n en1 en2 en3 en4 en5 en6 hold1_1 hold0_1 hold1_2 hold0_2
+ hold1_3 hold0_3 hold1_4 hold0_4 hold1_5 hold0_5 hold1_6 hold0_6
+ bias_en1 bypass1 ready1 bias_en2 bypass2 ready2 bias_en3 bypass3 ready3
+ bias_en4 bypass4 ready4 bias_en5 bypass5 ready5 bias_en6 bypass6 ready6 vdd vss

* INPUT BRIDGES
* One threshold at half supply, because a bridge with two thresholds sends an unknown
* level on every edge, and Verilog takes both 0 to x and x to 1 as a rising clock edge.
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en1 vss) %vd(en2 vss) %vd(en3 vss) %vd(en4 vss)
+ %vd(en5 vss) %vd(en6 vss) %vd(hold1_1 vss) %vd(hold0_1 vss) %vd(hold1_2 vss) %vd(hold0_2 vss)
+ %vd(hold1_3 vss) %vd(hold0_3 vss) %vd(hold1_4 vss) %vd(hold0_4 vss)
+ %vd(hold1_5 vss) %vd(hold0_5 vss) %vd(hold1_6 vss) %vd(hold0_6 vss)]
+ [clk_d rst_n_d en1_d en2_d en3_d en4_d en5_d en6_d h11_d h01_d h12_d h02_d h13_d h03_d
+ h14_d h04_d h15_d h05_d h16_d h06_d] bank_inputs
.model bank_inputs adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p

* SIX SEQUENCERS
* Icarus holds one simulation in each ngspice process, so one d_cosim carries all six
Aseq [clk_d rst_n_d en1_d en2_d en3_d en4_d en5_d en6_d h11_d h01_d h12_d h02_d h13_d h03_d
+ h14_d h04_d h15_d h05_d h16_d h06_d]
+ [be1_d by1_d rd1_d be2_d by2_d rd2_d be3_d by3_d rd3_d be4_d by4_d rd4_d
+ be5_d by5_d rd5_d be6_d by6_d rd6_d] bank_rtl
.model bank_rtl d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/seq_bank.vvp"]

* OUTPUT BRIDGES
Aoutputs [be1_d by1_d rd1_d be2_d by2_d rd2_d be3_d by3_d rd3_d be4_d by4_d rd4_d
+ be5_d by5_d rd5_d be6_d by6_d rd6_d]
+ [be1_o by1_o rd1_o be2_o by2_o rd2_o be3_o by3_o rd3_o be4_o by4_o rd4_o
+ be5_o by5_o rd5_o be6_o by6_o rd6_o] bank_outputs
.model bank_outputs dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

* Each 2 kOhm stands for the output drive of a small standard cell.
Rbias_en1 be1_o bias_en1 2k
Rbypass1 by1_o bypass1 2k
Rready1 rd1_o ready1 2k
Rbias_en2 be2_o bias_en2 2k
Rbypass2 by2_o bypass2 2k
Rready2 rd2_o ready2 2k
Rbias_en3 be3_o bias_en3 2k
Rbypass3 by3_o bypass3 2k
Rready3 rd3_o ready3 2k
Rbias_en4 be4_o bias_en4 2k
Rbypass4 by4_o bypass4 2k
Rready4 rd4_o ready4 2k
Rbias_en5 be5_o bias_en5 2k
Rbypass5 by5_o bypass5 2k
Rready5 rd5_o ready5 2k
Rbias_en6 be6_o bias_en6 2k
Rbypass6 by6_o bypass6 2k
Rready6 rd6_o ready6 2k

.ends seq_bank_cosim

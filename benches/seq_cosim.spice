.subckt seq_cosim clk rst_n en hold0 hold1 bias_en bypass ready vdd vss

* INPUT BRIDGES
* One threshold at half supply, because a bridge with two thresholds sends an unknown
* level on every edge, and Verilog takes both 0 to x and x to 1 as a rising clock edge.
Ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(hold1 vss) %vd(hold0 vss)]
+ [clk_d rst_n_d en_d hold1_d hold0_d] seq_inputs
.model seq_inputs adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p

* SEQUENCER
* d_cosim takes a vector port most significant bit first, so hold1 comes before hold0.
* Its 300 ps output delay stands for a flop's clock-to-output delay.
Aseq [clk_d rst_n_d en_d hold1_d hold0_d] [bias_en_d bypass_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/ophlna_seq.vvp"]

* OUTPUT BRIDGES
Aoutputs [bias_en_d bypass_d ready_d]
+ [%vd(bias_en_o vss) %vd(bypass_o vss) %vd(ready_o vss)] seq_outputs
.model seq_outputs dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p

* Each 2 kOhm stands for the output drive of a small standard cell.
Rbias_en bias_en_o bias_en 2k
Rbypass bypass_o bypass 2k
Rready ready_o ready 2k

.ends seq_cosim

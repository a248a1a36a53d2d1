module flow_case (clk, en, d, q);
  input clk;
  input en;
  input d;
  output q;
  wire gated;
  wire middle;
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(en), .GCLK(gated));
  sky130_fd_sc_hd__dfxtp_1 first (.CLK(gated), .D(d), .Q(middle));
  sky130_fd_sc_hd__dfxtp_1 second (.CLK(gated), .D(middle), .Q(q));
endmodule

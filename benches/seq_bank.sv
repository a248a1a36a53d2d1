// Six sequencers in one module, because Icarus runs one simulation per ngspice process.
`timescale 1ns / 1ps

module seq_bank (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en1,
    input  logic       en2,
    input  logic       en3,
    input  logic       en4,
    input  logic       en5,
    input  logic       en6,
    input  logic [1:0] hold1,
    input  logic [1:0] hold2,
    input  logic [1:0] hold3,
    input  logic [1:0] hold4,
    input  logic [1:0] hold5,
    input  logic [1:0] hold6,
    output logic       bias_en1,
    output logic       bypass1,
    output logic       ready1,
    output logic       bias_en2,
    output logic       bypass2,
    output logic       ready2,
    output logic       bias_en3,
    output logic       bypass3,
    output logic       ready3,
    output logic       bias_en4,
    output logic       bypass4,
    output logic       ready4,
    output logic       bias_en5,
    output logic       bypass5,
    output logic       ready5,
    output logic       bias_en6,
    output logic       bypass6,
    output logic       ready6
);

    ophlna_seq seq1 (.clk, .rst_n, .en(en1), .hold_cycles(hold1), .bias_en(bias_en1), .bypass(bypass1), .ready(ready1));
    ophlna_seq seq2 (.clk, .rst_n, .en(en2), .hold_cycles(hold2), .bias_en(bias_en2), .bypass(bypass2), .ready(ready2));
    ophlna_seq seq3 (.clk, .rst_n, .en(en3), .hold_cycles(hold3), .bias_en(bias_en3), .bypass(bypass3), .ready(ready3));
    ophlna_seq seq4 (.clk, .rst_n, .en(en4), .hold_cycles(hold4), .bias_en(bias_en4), .bypass(bypass4), .ready(ready4));
    ophlna_seq seq5 (.clk, .rst_n, .en(en5), .hold_cycles(hold5), .bias_en(bias_en5), .bypass(bypass5), .ready(ready5));
    ophlna_seq seq6 (.clk, .rst_n, .en(en6), .hold_cycles(hold6), .bias_en(bias_en6), .bypass(bypass6), .ready(ready6));

endmodule

// Wake-up sequencer that holds the LNA gate-bias bypass for a pin-set number of clock cycles.
`timescale 1ns / 1ps

module ophlna_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] hold_cycles,
    output logic       bias_en,
    output logic       bypass,
    output logic       ready
);

    logic       awake;       // en and rst_n, also the asynchronous clear of every flop
    logic       clock_enable;
    logic       gated_clk;
    logic [1:0] sync;
    logic [1:0] count;
    logic       release_now;

    // An always_comb block runs once at time zero after the flops' processes have
    // started, so a reset that is already low at time zero still clears them in simulation.
    always_comb awake = en & rst_n;

    assign bias_en = awake;

    // CLOCK GATE
    // The kit's latch-based gate keeps every flop's clock pin still while asleep, so the
    // running reference clock costs only the gate's own clock pin. It also closes once
    // ready is set, so no flop or clock buffer toggles through reception, where the clock's
    // harmonics fall in band. ready changes just after a rising edge, while the latch is
    // opaque, so the gate closes cleanly at the next low phase.
    assign clock_enable = awake & ~ready;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // RELEASE DECODE
    // With no extra cycles the ready flop itself is the synchroniser's second stage.
    assign release_now = (hold_cycles == 2'd0) ? sync[0]
                       : sync[1] && (count == hold_cycles - 2'd1);

    // SYNCHRONISER, COUNT AND READY
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            sync  <= 2'b00;
            count <= 2'd0;
            ready <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b1};

            if (sync[1] && !ready)
                count <= count + 2'd1;

            if (release_now)
                ready <= 1'b1;
        end
    end

    // BYPASS
    // Taken from the one ready flop, so that no short enable pulse can clear one of two
    // state flops and leave the bypass closed with ready high.
    assign bypass = ~ready;

endmodule

// Four-state reset test of the wake-up sequencer, counting unknown output bits.
`timescale 1ns / 1fs

module seq_reset_tb;

    localparam real PERIOD = 38.4615;      // 26 MHz
    localparam real LATE_RESET = 10.0;     // reset time of the units that start with rst_n unknown
    localparam real SLEEP = 300.0;         // en low, still in reset
    localparam real RELEASE = 320.0;       // rst_n high, en low
    localparam real WAKE = 620.0;          // en high where the inputs are known
    localparam real END = 1000.0;
    localparam real FINISH = 2000.0;
    localparam real STEP = PERIOD / 7.0;   // sample spacing, so samples fall on many clock phases

    // UNITS
    // One sequencer for each combination: en 0, 1, x or z; hold 0 to 3, xx or zz; clock
    // running, stopped low, stopped high or unknown; rst_n low from time zero, or unknown
    // until LATE_RESET.
    localparam int ENABLES = 4;
    localparam int HOLDS = 6;
    localparam int CLOCKS = 4;
    localparam int STARTS = 2;
    localparam int UNITS = ENABLES * HOLDS * CLOCKS * STARTS;

    logic running_clk = 1'b0;
    always #(PERIOD / 2.0) running_clk = ~running_clk;

    logic [UNITS-1:0] rst_n;
    logic [UNITS-1:0] en;
    wire  [UNITS-1:0] clk;
    wire  [UNITS-1:0] bias_en, bypass, ready;

    function automatic int en_kind(input int unit);
        return unit % ENABLES;
    endfunction

    function automatic int hold_kind(input int unit);
        return (unit / ENABLES) % HOLDS;
    endfunction

    function automatic int clock_kind(input int unit);
        return (unit / (ENABLES * HOLDS)) % CLOCKS;
    endfunction

    function automatic int start_kind(input int unit);
        return unit / (ENABLES * HOLDS * CLOCKS);
    endfunction

    function automatic logic en_level(input int unit);
        case (en_kind(unit))
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic string unit_name(input int unit);
        string clocks[CLOCKS] = '{"running", "stopped low", "stopped high", "unknown"};
        string holds[HOLDS] = '{"0", "1", "2", "3", "xx", "zz"};
        string enables[ENABLES] = '{"0", "1", "x", "z"};
        return $sformatf("unit %0d (en %0s, hold %0s, clock %0s, rst_n %0s)", unit,
                         enables[en_kind(unit)], holds[hold_kind(unit)], clocks[clock_kind(unit)],
                         start_kind(unit) == 0 ? "low from time zero" : "unknown at first");
    endfunction

    for (genvar i = 0; i < UNITS; i++) begin : unit
        localparam int CLOCK = (i / (ENABLES * HOLDS)) % CLOCKS;
        localparam logic [1:0] HOLD = (i / ENABLES) % HOLDS == 4 ? 2'bxx
                                    : (i / ENABLES) % HOLDS == 5 ? 2'bzz
                                    : 2'((i / ENABLES) % HOLDS);

        assign clk[i] = CLOCK == 0 ? running_clk : CLOCK == 1 ? 1'b0 : CLOCK == 2 ? 1'b1 : 1'bx;

        ophlna_seq dut (
            .clk         (clk[i]),
            .rst_n       (rst_n[i]),
            .en          (en[i]),
            .hold_cycles (HOLD),
            .bias_en     (bias_en[i]),
            .bypass      (bypass[i]),
            .ready       (ready[i])
        );
    end

    // SAMPLES
    // Each unit's first unknown sample in each phase is printed; every unknown bit is counted.
    int  samples = 0;
    int  unknown_bits = 0;
    bit  reported [UNITS];
    string phase_name;

    task automatic sample(input bit only_time_zero_units);
        logic [2:0] bits;
        int count;
        samples = samples + 1;
        for (int u = 0; u < UNITS; u++) begin
            if (only_time_zero_units && start_kind(u) != 0)
                continue;
            bits = {bias_en[u], bypass[u], ready[u]};
            count = 0;
            for (int b = 0; b < 3; b++)
                if (bits[b] !== 1'b0 && bits[b] !== 1'b1)
                    count = count + 1;
            unknown_bits = unknown_bits + count;
            if (count > 0 && !reported[u]) begin
                reported[u] = 1'b1;
                $display("UNKNOWN %0d | %0s | %0s | %0.3f ns | bias_en %b bypass %b ready %b",
                         count, phase_name, unit_name(u), $realtime, bias_en[u], bypass[u], ready[u]);
            end
        end
    endtask

    task automatic sample_until(input string name, input real stop);
        phase_name = name;
        foreach (reported[u])
            reported[u] = 1'b0;
        while ($realtime + STEP < stop) begin
            #(STEP);
            sample(1'b0);
        end
    endtask

    // STIMULUS
    initial begin
        for (int u = 0; u < UNITS; u++) begin
            rst_n[u] = start_kind(u) == 0 ? 1'b0 : 1'bx;
            en[u] = en_level(u);
        end

        phase_name = "reset from time zero";
        #0.001;
        sample(1'b1);

        #(LATE_RESET - $realtime);
        for (int u = 0; u < UNITS; u++)
            rst_n[u] = 1'b0;

        sample_until("in reset", SLEEP);

        for (int u = 0; u < UNITS; u++)
            en[u] = 1'b0;
        sample_until("in reset, en low", RELEASE);

        for (int u = 0; u < UNITS; u++)
            rst_n[u] = 1'b1;
        sample_until("reset released, en low", WAKE);

        // Only units with a known hold and a known clock are woken, since the others
        // may give an unknown ready by design; they stay asleep and are still sampled.
        for (int u = 0; u < UNITS; u++)
            if (hold_kind(u) < 4 && clock_kind(u) < 3)
                en[u] = 1'b1;
        sample_until("woken after reset", END);

        $display("SUMMARY units %0d samples %0d unknown_bits %0d", UNITS, samples, unknown_bits);
        $finish;
    end

    initial begin
        #(FINISH);
        $fatal(1, "seq_reset_tb: no end by %0.0f ns", FINISH);
    end

endmodule

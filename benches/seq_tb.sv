// Self-checking logic bench of the wake-up sequencer with the kit's clock gate.
`timescale 1ns / 1fs

module seq_tb;

    localparam real PERIOD = 38.4615;      // 26 MHz
    localparam real HALF = PERIOD / 2.0;
    localparam real SETTLE = 0.001;        // checks run 1 ps after each change
    localparam real TOLERANCE = 1.0e-6;    // 1 fs, for times summed from the clock's edges
    localparam real FINISH = 200000.0;     // the bench ends far earlier
    localparam int  SEED = 26;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [1:0] hold = 2'd0;
    wire        bias_en, bypass, ready;

    ophlna_seq dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .en          (en),
        .hold_cycles (hold),
        .bias_en     (bias_en),
        .bypass      (bypass),
        .ready       (ready)
    );

    // CLOCK
    // Edges stay on one grid of half periods, also across a stop, so that every phase
    // below is exact. The first rising edge is at HALF.
    bit clock_run = 1'b1;

    initial forever begin
        #(HALF);
        if (clock_run)
            clk = ~clk;
    end

    // REFERENCE MODEL
    // The release is the (hold + 2)th rising clock edge after en and rst_n are both high:
    // the first edge loads sync[0], the second sync[1] (at hold 0 the ready flop is that
    // second stage), and every further edge is one hold cycle. The first edge comes at most
    // one period after the wake, so with a running clock the release lies in the window
    // (hold + 1) * PERIOD < t <= (hold + 2) * PERIOD after the wake. Stimulus never moves
    // en, rst_n or the clock's run flag on a clock edge, where the order of events is
    // undefined.
    wire awake = en & rst_n;
    int  edges = 0;
    real wake_time = 0.0;
    bit  clock_stopped_while_awake = 1'b0;
    wire expected_ready = (awake === 1'b1) && (edges >= int'(hold) + 2);

    always @(awake) begin
        edges = 0;
        if (awake === 1'b1) begin
            wake_time = $realtime;
            clock_stopped_while_awake = !clock_run;
        end
    end

    always @(posedge clk)
        if (awake === 1'b1)
            edges = edges + 1;

    // BOOKKEEPING
    string case_name = "power-up reset";
    int    cases = 0;
    int    checks = 0;
    int    releases = 0;
    int    failures = 0;

    task automatic fail(input string check, input string detail);
        failures = failures + 1;
        $display("FAIL %0s | %0s | %0.3f ns | %0s", case_name, check, $realtime, detail);
    endtask

    function automatic string levels();
        return $sformatf("en %b rst_n %b hold %0d: bias_en %b bypass %b ready %b (model %b)",
                         en, rst_n, hold, bias_en, bypass, ready, expected_ready);
    endfunction

    // QUIET CLOCK
    // The flops' clock is probed inside the sequencer: once ready is set, and while en or
    // rst_n is low, no rising edge may reach them. ready is read before the edge's own
    // updates, so the edge that sets ready is not counted against it.
    int gated_edges = 0;
    int edges_after_ready = 0;
    int edges_asleep = 0;

    always @(posedge dut.gated_clk) begin
        gated_edges = gated_edges + 1;
        if (awake !== 1'b1) begin
            edges_asleep = edges_asleep + 1;
            fail("no clock edge at the flops asleep", levels());
        end else if (ready !== 1'b0) begin
            edges_after_ready = edges_after_ready + 1;
            fail("no clock edge at the flops after ready", levels());
        end
    end

    // STIMULUS TIMING
    // en or rst_n moving on a rising clock edge would race the reference model, so the
    // bench counts that as a failure of its own.
    real last_rise = -1.0;
    real last_stimulus = -1.0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (last_rise == last_stimulus)
            fail("stimulus off the rising edges", levels());
    end

    always @(en, rst_n) begin
        last_stimulus = $realtime;
        if (last_stimulus == last_rise)
            fail("stimulus off the rising edges", levels());
    end

    // CHECKS
    // Every change is checked once its time step has settled, so the zero-delay path
    // through the clock gate and the flops is not taken for a disagreement.
    real last_ready_change = 0.0;
    bit  closed_in_sleep = 1'b0;      // bypass seen closed while asleep, since the last release
    logic last_ready = 1'b0;

    always @(ready)
        last_ready_change = $realtime;

    always @(clk, en, rst_n, hold, bias_en, bypass, ready, expected_ready) begin
        #(SETTLE);
        check_outputs();
    end

    task automatic check_outputs();
        real delay;
        checks = checks + 1;

        // Icarus 13 gives $isunknown of a concatenation as 1, so the XOR reduction stands in.
        if ((^{bias_en, bypass, ready}) === 1'bx)
            fail("outputs known", levels());
        if (bias_en !== (en & rst_n))
            fail("bias_en is en and rst_n", levels());
        if (bypass !== ~ready)
            fail("bypass is the inverse of ready", levels());
        if (bias_en !== 1'b1 && bypass !== 1'b1)
            fail("bypass closed while the bias is off", levels());
        if (ready !== expected_ready)
            fail("ready as the model", levels());

        if (awake !== 1'b1 && bypass === 1'b1)
            closed_in_sleep = 1'b1;

        if (ready === 1'b1 && last_ready !== 1'b1) begin
            if (!closed_in_sleep)
                fail("bypass closed in sleep before the release", levels());
            closed_in_sleep = 1'b0;
            delay = last_ready_change - wake_time;
            if (awake === 1'b1 && !clock_stopped_while_awake) begin
                releases = releases + 1;
                if (delay <= (hold + 1) * PERIOD + TOLERANCE || delay > (hold + 2) * PERIOD + TOLERANCE)
                    fail("release window",
                         $sformatf("release %0.3f ns after the wake, window (%0.3f, %0.3f] ns at hold %0d",
                                   delay, (hold + 1) * PERIOD, (hold + 2) * PERIOD, hold));
            end
        end
        last_ready = ready;
    endtask

    // STIMULUS HELPERS
    task automatic start_case(input string name);
        case_name = name;
        cases = cases + 1;
    endtask

    task automatic periods(input real count);
        #(count * PERIOD);
    endtask

    // phase ns after the next rising edge of the running clock
    task automatic after_edge(input real phase);
        @(posedge clk);
        #(phase);
    endtask

    // phase ns after the nth rising edge from now
    task automatic after_edges(input int count, input real phase);
        repeat (count) @(posedge clk);
        #(phase);
    endtask

    task automatic sleep_for(input real count);
        en = 1'b0;
        periods(count);
    endtask

    task automatic stop_clock(input logic level);
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        clock_run = 1'b0;
        if (awake === 1'b1)
            clock_stopped_while_awake = 1'b1;
    endtask

    task automatic start_clock();
        clock_run = 1'b1;
    endtask

    // en low for width ns from phase ns after the given rising edge of the wake
    task automatic en_pulse(input int edge_count, input real phase, input real width);
        after_edges(edge_count, phase);
        en = 1'b0;
        #(width);
        en = 1'b1;
    endtask

    // CASES
    real phases[$];
    real offsets[$];
    real widths[$];
    int  random_state;

    initial begin
        // power-up reset with en arriving during it
        periods(3.0);
        after_edge(7.0);
        en = 1'b1;
        periods(5.0);
        after_edge(11.0);
        rst_n = 1'b1;
        periods(5.0);
        sleep_for(3.0);

        // RELEASE TIMING
        // 1 ns after and before a rising edge, 1 ns either side of the falling edge, 0.2 ns
        // either side of the rising edge, then six phases drawn from a fixed seed
        phases = '{1.0, PERIOD - 1.0, HALF - 1.0, HALF + 1.0, 0.2, PERIOD - 0.2};
        random_state = SEED;
        repeat (6)
            phases.push_back(0.1 + ($unsigned($random(random_state)) % 38200) * 0.001);

        for (int h = 0; h < 4; h++)
            foreach (phases[p]) begin
                start_case($sformatf("release, hold %0d, en %0.3f ns after an edge", h, phases[p]));
                hold = h;
                after_edge(phases[p]);
                en = 1'b1;
                periods(h + 4);
                sleep_for(2.0);
            end

        // EN LOW PULSES
        // Each starts some ns after an edge, the last offset so that the pulse spans the
        // next edge, and must restart the whole hold from its rising edge.
        widths = '{5.0, 20.0, 45.0};
        offsets = '{2.0, 12.5, 25.0, 36.5};

        for (int h = 0; h < 4; h++)
            foreach (widths[w])
                foreach (offsets[o]) begin
                    hold = h;

                    start_case($sformatf("en low %0.0f ns, %0.1f ns after the first edge, synchronising, hold %0d",
                                         widths[w], offsets[o], h));
                    after_edge(PERIOD - 1.0);
                    en = 1'b1;
                    en_pulse(1, offsets[o], widths[w]);
                    periods(h + 4);
                    sleep_for(2.0);

                    if (h > 0) begin
                        start_case($sformatf("en low %0.0f ns, %0.1f ns after the last edge before the release, hold %0d",
                                             widths[w], offsets[o], h));
                        after_edge(1.0);
                        en = 1'b1;
                        en_pulse(h + 1, offsets[o], widths[w]);
                        periods(h + 4);
                        sleep_for(2.0);
                    end

                    start_case($sformatf("en low %0.0f ns, %0.1f ns after the release, hold %0d",
                                         widths[w], offsets[o], h));
                    after_edge(HALF);
                    en = 1'b1;
                    en_pulse(h + 2, offsets[o], widths[w]);
                    periods(h + 4);
                    sleep_for(2.0);
                end

        // RESET IN EACH STATE
        // The reset is released with en still high, which must restart the whole hold, or
        // with en low, and en then rises on its own.
        widths = '{5.0, 60.0};
        for (int h = 0; h < 4; h++)
            foreach (widths[w]) begin
                hold = h;

                start_case($sformatf("reset %0.0f ns asleep, en after it, hold %0d", widths[w], h));
                after_edge(3.0);
                rst_n = 1'b0;
                #(widths[w]);
                rst_n = 1'b1;
                after_edge(PERIOD - 1.0);
                en = 1'b1;
                periods(h + 4);
                sleep_for(2.0);

                start_case($sformatf("reset %0.0f ns asleep, en during it, hold %0d", widths[w], h));
                after_edge(3.0);
                rst_n = 1'b0;
                #(widths[w] / 2.0);
                en = 1'b1;
                #(widths[w] / 2.0);
                rst_n = 1'b1;
                periods(h + 4);
                sleep_for(2.0);

                for (int state = 1; state < 4; state++) begin
                    if (state == 2 && h == 0)
                        continue;
                    for (int en_low_during_reset = 0; en_low_during_reset < 2; en_low_during_reset++) begin
                        start_case($sformatf("reset %0.0f ns %0s, en %0s, hold %0d", widths[w],
                                             state == 1 ? "synchronising" : state == 2 ? "counting" : "ready",
                                             en_low_during_reset ? "low during it" : "held high", h));
                        after_edge(9.0);
                        en = 1'b1;
                        after_edges(state == 1 ? 1 : state == 2 ? h + 1 : h + 2, 6.0);
                        rst_n = 1'b0;
                        if (en_low_during_reset)
                            en = 1'b0;
                        #(widths[w]);
                        rst_n = 1'b1;
                        if (en_low_during_reset) begin
                            periods(1.5);
                            en = 1'b1;
                        end
                        periods(h + 4);
                        sleep_for(2.0);
                    end
                end
            end

        // STOPPED CLOCK
        // No release while the clock stands, whatever en does, and the count goes on
        // from where it stood once the clock runs again.
        for (int h = 0; h < 4; h++)
            for (int level = 0; level < 2; level++) begin
                hold = h;

                start_case($sformatf("clock stopped %0s, wake, hold %0d", level ? "high" : "low", h));
                stop_clock(level);
                #(5.0);
                en = 1'b1;
                periods(10.0);
                en = 1'b0;
                #(20.0);
                en = 1'b1;
                periods(6.0);
                #(3.0);
                start_clock();
                periods(h + 5);
                sleep_for(2.0);

                start_case($sformatf("clock stopped %0s while %0s, hold %0d", level ? "high" : "low",
                                     h == 0 ? "synchronising" : "counting", h));
                after_edge(2.0);
                en = 1'b1;
                after_edges(h == 0 ? 0 : 1, 0.0);
                stop_clock(level);
                periods(8.0);
                #(7.0);
                start_clock();
                periods(h + 4);
                sleep_for(2.0);

                start_case($sformatf("clock stopped %0s after the release, en low and high, hold %0d",
                                     level ? "high" : "low", h));
                after_edge(2.0);
                en = 1'b1;
                after_edges(h + 3, 0.0);
                stop_clock(level);
                periods(3.0);
                en = 1'b0;
                #(20.0);
                en = 1'b1;
                periods(8.0);
                start_clock();
                periods(h + 4);
                sleep_for(2.0);

                start_case($sformatf("clock stopped %0s in reset, hold %0d", level ? "high" : "low", h));
                stop_clock(level);
                #(4.0);
                rst_n = 1'b0;
                en = 1'b1;
                periods(4.0);
                rst_n = 1'b1;
                periods(8.0);
                start_clock();
                periods(h + 4);
                sleep_for(2.0);
            end

        start_case("end");
        periods(2.0);
        $display("SUMMARY cases %0d checks %0d releases %0d failures %0d gated_edges %0d edges_after_ready %0d edges_asleep %0d",
                 cases, checks, releases, failures, gated_edges, edges_after_ready, edges_asleep);
        $finish;
    end

    initial begin
        #(FINISH);
        $fatal(1, "seq_tb: no end by %0.0f ns", FINISH);
    end

endmodule

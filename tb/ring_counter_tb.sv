// ============================================================================
// ring_counter_tb.sv  self-checking testbench of the period counter
// ============================================================================
`timescale 1ns / 1ps

module ring_counter_tb;

    localparam int      WINDOW        = 32;
    localparam int      LONG_WINDOW   = 2048;
    localparam realtime CLK_PERIOD    = 10.0;
    // The rising clk edge that samples start is cycle 0. The window opens at
    // cycle 1, closes at cycle WINDOW + 1, and done rises SETTLE_CYCLES later.
    localparam int      SETTLE_CYCLES = 4;
    localparam int      START_TO_DONE = WINDOW + 1 + SETTLE_CYCLES;
    localparam int      LONG_TO_DONE  = LONG_WINDOW + 1 + SETTLE_CYCLES;
    localparam int      DONE_MARGIN   = 8;
    localparam int      HOLD_CYCLES   = 12;
    localparam int      RESET_CYCLES  = 6;
    localparam int      IDLE_CYCLES   = 8;

    // ------------------------------------------------------------------------
    // Stimulus and instances
    // ------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n;
    logic        start      = 1'b0;
    logic        start_long = 1'b0;
    logic        ring       = 1'b0;
    logic [11:0] code, code_long;
    logic        done, done_long;

    ring_counter #(.WINDOW(WINDOW)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .ring  (ring),
        .code  (code),
        .done  (done)
    );

    ring_counter #(.WINDOW(LONG_WINDOW)) dut_long (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start_long),
        .ring  (ring),
        .code  (code_long),
        .done  (done_long)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    // Icarus 13 returns 1 from $isunknown of a concatenation even when every
    // bit is known, so X and Z are found by an XOR reduction instead.
    function automatic bit unknown(input logic [25:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic void check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Ring oscillator model
    // ------------------------------------------------------------------------
    // A restart sets ring_period and disables ring_osc, so the new phase
    // starts at once. A period of 0 holds the ring still.
    realtime ring_period = 0.0;

    always begin : ring_osc
        wait (ring_period > 0.0);
        forever begin
            ring = ~ring;
            #(ring_period / 2.0);
        end
    end

    // ------------------------------------------------------------------------
    // Code hold monitors
    // ------------------------------------------------------------------------
    logic [11:0] held_code, held_code_long;

    always @(posedge done) held_code = code;

    always @(negedge clk)
        if (done)
            check(code === held_code,
                  $sformatf("code changed from %0d to %0d while done is high",
                            held_code, code));

    always @(posedge done_long) held_code_long = code_long;

    always @(negedge clk)
        if (done_long)
            check(code_long === held_code_long,
                  $sformatf("long code changed from %0d to %0d while done is high",
                            held_code_long, code_long));

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Each free-running period is measured at every phase, given as a
    // fraction of the divided period (2 * ring period). The last two cases
    // are a good measurement and then a stopped ring (period 0).
    localparam int SWEEP_CASES = 4 * 6;
    localparam int CASES       = SWEEP_CASES + 2;

    realtime periods     [4]     = '{1.2, 2.0, 3.0, 4.5};
    real     phases      [6]     = '{0.0, 0.001, 0.2, 0.4, 0.6, 0.8};
    realtime case_period [CASES];
    realtime case_phase  [CASES];

    // Start pulses are driven on falling clk edges, so exactly one rising
    // edge (cycle 0) samples them. Samples are taken on the falling edge
    // after each rising edge, clear of the flop updates.
    initial begin
        int    unknown_samples;
        int    close_cycle;
        int    done_cycle;
        bit    window_seen;
        real   expected;
        string label;

        foreach (periods[p])
            foreach (phases[f]) begin
                case_period[p * 6 + f] = periods[p];
                case_phase[p * 6 + f]  = phases[f] * 2.0 * periods[p];
            end
        case_period[SWEEP_CASES]     = 3.0;
        case_phase[SWEEP_CASES]      = 0.0;
        case_period[SWEEP_CASES + 1] = 0.0;
        case_phase[SWEEP_CASES + 1]  = 0.0;

        // Reset and release, ring free-running, no start
        rst_n       = 1'b0;
        ring_period = 3.0;
        unknown_samples = 0;
        for (int edge_count = 0; edge_count < 2 * (RESET_CYCLES + IDLE_CYCLES); edge_count++) begin
            @(clk);
            if (edge_count == 2 * RESET_CYCLES - 1)
                rst_n = 1'b1;
            if (unknown({code, done, code_long, done_long}))
                unknown_samples++;
            check(!unknown({code, done, code_long, done_long}),
                  $sformatf("unknown after reset: code %b done %b, long code %b done %b",
                            code, done, code_long, done_long));
        end
        if (unknown_samples != 0)
            $display("reset: %0d unknown samples of code or done", unknown_samples);
        check(code === 12'd0 && done === 1'b0, "code or done not cleared by reset");

        // Measurements of the short window
        for (int n = 0; n < CASES; n++) begin
            if (case_period[n] > 0.0) begin
                label    = $sformatf("ring %0.1f ns phase %0.3f ns",
                                     case_period[n], case_phase[n]);
                expected = WINDOW * CLK_PERIOD / (2.0 * case_period[n]);
            end else begin
                label    = "stopped ring";
                expected = 0.0;
            end

            // Ring restart at a set offset from a rising clk edge
            @(posedge clk);
            #(case_phase[n]);
            ring_period = case_period[n];
            disable ring_osc;
            repeat (4) @(negedge clk);

            // Window
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            check(done === 1'b0, {label, ": done not cleared by start"});

            close_cycle = -1;
            done_cycle  = -1;
            window_seen = 1'b0;
            for (int cycle = 1; cycle <= START_TO_DONE + DONE_MARGIN && done_cycle < 0; cycle++) begin
                @(negedge clk);
                if (dut.window === 1'b1)
                    window_seen = 1'b1;
                if (window_seen && close_cycle < 0 && dut.window === 1'b0)
                    close_cycle = cycle;
                if (done === 1'b1)
                    done_cycle = cycle;
                else if (cycle < START_TO_DONE)
                    check(done === 1'b0,
                          $sformatf("%s: done is %b at cycle %0d", label, done, cycle));
            end

            check(done_cycle == START_TO_DONE,
                  $sformatf("%s: done rose at cycle %0d, expected %0d",
                            label, done_cycle, START_TO_DONE));
            check(close_cycle == WINDOW + 1,
                  $sformatf("%s: window closed at cycle %0d, expected %0d",
                            label, close_cycle, WINDOW + 1));
            check(done_cycle - close_cycle == SETTLE_CYCLES,
                  $sformatf("%s: done rose %0d cycles after the window closed, expected %0d",
                            label, done_cycle - close_cycle, SETTLE_CYCLES));

            // Code
            if (case_period[n] > 0.0)
                check(!unknown(code) && code >= expected - 1.0 && code <= expected + 1.0,
                      $sformatf("%s: code %0d, expected %0.2f +/- 1", label, code, expected));
            else
                check(code === 12'd0,
                      $sformatf("%s: code %0d, expected 0", label, code));

            repeat (HOLD_CYCLES) @(negedge clk);
        end

        // Saturation of the long window
        ring_period = 1.2;
        disable ring_osc;
        repeat (4) @(negedge clk);
        @(negedge clk) start_long = 1'b1;
        @(negedge clk) start_long = 1'b0;

        done_cycle = -1;
        for (int cycle = 1; cycle <= LONG_TO_DONE + DONE_MARGIN && done_cycle < 0; cycle++) begin
            @(negedge clk);
            if (done_long === 1'b1)
                done_cycle = cycle;
        end
        check(done_cycle == LONG_TO_DONE,
              $sformatf("saturation: done rose at cycle %0d, expected %0d",
                        done_cycle, LONG_TO_DONE));
        check(code_long === 12'd4095,
              $sformatf("saturation: code %0d, expected 4095", code_long));

        repeat (HOLD_CYCLES) @(negedge clk);
        ring_period = 0.0;
        disable ring_osc;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "ring_counter_tb: %0d checks failed", failed);
        $finish;
    end

endmodule

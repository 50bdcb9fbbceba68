// ============================================================================
// gpio_out_reset_tb.sv  unknown outputs of the model and counter after reset
// ============================================================================
`timescale 1ns / 1ps

module gpio_out_reset_tb;

    localparam realtime CLK_PERIOD = 10.0;

    logic        clk     = 1'b0;
    logic        rst_n;
    logic        start;
    logic        a;
    logic        ring_en;
    logic        oe;
    wire         pad, ret;
    wire  [11:0] code;
    wire         done;

    // The pin carries a pull-down, as a resistor to ground on the board.
    // While oe is low the model releases the pin (z), and the resolved net
    // reads 0 through the pull, which the samples below take as known. A pin
    // released without a pull reads z and counts as unknown.
    pulldown (pad);

    gpio_out_model dut (
        .a       (a),
        .oe      (oe),
        .ring_en (ring_en),
        .pad     (pad),
        .ret     (ret)
    );

    ring_counter_top #(
        .WINDOW (16)
    ) counter (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .ring    (ret),
        .ring_en (ring_en),
        .code    (code),
        .done    (done)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    // Every output bit is sampled on each falling clk edge from the first
    // cycle after reset is asserted. pad is the resolved net with its pull. Icarus 13 misreads $isunknown of a
    // concatenation, so each bit is tested on its own.
    int samples = 0;
    int unknown = 0;
    bit sampling = 1'b0;

    always @(negedge clk)
        if (sampling) begin
            logic [15:0] outputs;
            outputs = {code, done, pad, ret, 1'b0};
            samples++;
            foreach (outputs[k])
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                    unknown++;
                    $display("unknown output bit %0d at %0.1f ns: code %b done %b pad %b ret %b",
                             k, $realtime, code, done, pad, ret);
                end
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Reset and the input are driven from time 0, with oe low: the pin is
    // released from the start. The input moves while the pin is released
    // and after it is enabled. The counter is powered by ring_en before reset
    // is released, the ring is stopped by oe and started again, one window
    // runs in ring mode, one with oe low, and the counter is switched off
    // again.
    task automatic window;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (done === 1'b1);
        repeat (3) @(negedge clk);
    endtask

    initial begin
        rst_n   = 1'b0;
        start   = 1'b0;
        a       = 1'b0;
        ring_en = 1'b0;
        oe      = 1'b0;
        @(negedge clk);
        sampling = 1'b1;
        repeat (2) @(negedge clk);
        a = 1'b1;
        repeat (2) @(negedge clk);
        oe = 1'b1;
        repeat (2) @(negedge clk);
        a = 1'b0;
        repeat (2) @(negedge clk);
        ring_en = 1'b1;
        repeat (3) @(negedge clk);
        oe = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        oe = 1'b1;
        repeat (3) @(negedge clk);
        window();
        oe = 1'b0;
        repeat (2) @(negedge clk);
        window();
        ring_en = 1'b0;
        repeat (3) @(negedge clk);
        oe = 1'b1;
        repeat (3) @(negedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #10000;
        $display("timeout at %0.1f ns, done never rose", $realtime);
        $display("unknown_outputs = %0d", unknown + 1);
        $finish;
    end

endmodule

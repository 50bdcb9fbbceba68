// ============================================================================
// model_delay_tb.sv  the delay bench's stimulus on the timed model
// ============================================================================
`timescale 1ns / 1ps

module model_delay_tb;

    parameter realtime T_RISE     = 1.11;
    parameter realtime T_FALL     = 1.04;
    parameter realtime T_RET_RISE = 0.10;
    parameter realtime T_RET_FALL = 0.10;

    logic    a       = 1'b0;
    logic    ring_en = 1'b0;
    wire     pad, ret;
    realtime input_rise, input_fall, pad_rise, pad_fall;

    gpio_out_model #(
        .T_RISE     (T_RISE),
        .T_FALL     (T_FALL),
        .T_RET_RISE (T_RET_RISE),
        .T_RET_FALL (T_RET_FALL)
    ) dut (
        .a       (a),
        .ring_en (ring_en),
        .pad     (pad),
        .ret     (ret)
    );

    // The input crosses its 50 % point halfway up its 100 ps edge.
    initial begin
        #2.05 a = 1'b1;
        input_rise = $realtime;
        #10.0 a = 1'b0;
        input_fall = $realtime;
        #9.95;
        $display("model_tpd_rise = %0.4f", pad_rise - input_rise);
        $display("model_tpd_fall = %0.4f", pad_fall - input_fall);
        $finish;
    end

    always @(posedge pad) pad_rise = $realtime;
    always @(negedge pad) pad_fall = $realtime;

endmodule

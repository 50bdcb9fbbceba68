// ============================================================================
// model_delay_tb.sv  the delay bench's stimulus on the timed model
// ============================================================================
`timescale 1ns / 1ps

module model_delay_tb;

    parameter realtime T_RISE        = 1.06;
    parameter realtime T_FALL        = 1.03;
    parameter realtime T_RET_RISE    = 0.76;
    parameter realtime T_RET_FALL    = 0.08;
    parameter realtime REJECT_HIGH   = 0.52;
    parameter realtime REJECT_LOW    = 0.59;
    parameter realtime DEFICIT_HIGH  = 0.25;
    parameter realtime DEFICIT_LOW   = 0.21;
    parameter realtime RECOVERY_HIGH = 0.32;
    parameter realtime RECOVERY_LOW  = 0.61;

    logic    a       = 1'b0;
    logic    ring_en = 1'b0;
    wire     pad, ret;
    realtime input_rise, input_fall, pad_rise, pad_fall;

    gpio_out_model #(
        .T_RISE        (T_RISE),
        .T_FALL        (T_FALL),
        .T_RET_RISE    (T_RET_RISE),
        .T_RET_FALL    (T_RET_FALL),
        .REJECT_HIGH   (REJECT_HIGH),
        .REJECT_LOW    (REJECT_LOW),
        .DEFICIT_HIGH  (DEFICIT_HIGH),
        .DEFICIT_LOW   (DEFICIT_LOW),
        .RECOVERY_HIGH (RECOVERY_HIGH),
        .RECOVERY_LOW  (RECOVERY_LOW)
    ) dut (
        .a       (a),
        .ring_en (ring_en),
        .pad     (pad),
        .ret     (ret)
    );

    // Pin pulse width of one input pulse from a settled base, 0 for none
    realtime pad_changes[$];

    always @(pad) pad_changes.push_back($realtime);

    task automatic pin_pulse(input logic level, input realtime width, input string name);
        int first;
        a = ~level;
        #10.0;
        first = pad_changes.size();
        a = level;
        #(width);
        a = ~level;
        #10.0;
        if (pad_changes.size() == first)
            $display("%s = 0", name);
        else if (pad_changes.size() == first + 2)
            $display("%s = %0.4f", name, pad_changes[first + 1] - pad_changes[first]);
        else
            $display("%s moved the pin %0d times", name, pad_changes.size() - first);
    endtask

    // The input crosses its 50 % point halfway up its 100 ps edge.
    initial begin
        #2.05 a = 1'b1;
        input_rise = $realtime;
        #10.0 a = 1'b0;
        input_fall = $realtime;
        #9.95;
        $display("model_tpd_rise = %0.4f", pad_rise - input_rise);
        $display("model_tpd_fall = %0.4f", pad_fall - input_fall);
        pin_pulse(1'b1, 0.7, "model_pin_high_07");
        pin_pulse(1'b1, 1.0, "model_pin_high_10");
        pin_pulse(1'b0, 0.7, "model_pin_low_07");
        pin_pulse(1'b0, 1.0, "model_pin_low_10");
        $finish;
    end

    always @(posedge pad) pad_rise = $realtime;
    always @(negedge pad) pad_fall = $realtime;

endmodule

// ============================================================================
// model_delay_tb.sv  the model bench's stimulus on the timed model
// ============================================================================
`timescale 1ns / 1ps

module model_delay_tb;

    parameter realtime T_RISE         = 0.976;
    parameter realtime T_FALL         = 0.982;
    parameter realtime T_RET_RISE     = 0.265;
    parameter realtime T_RET_FALL     = 0.156;
    parameter realtime REJECT_HIGH    = 0.492;
    parameter realtime REJECT_LOW     = 0.649;
    parameter realtime DEFICIT_HIGH   = 0.290;
    parameter realtime DEFICIT_LOW    = 0.222;
    parameter realtime RECOVERY_HIGH  = 0.350;
    parameter realtime RECOVERY_LOW   = 0.685;
    parameter realtime T_ENABLE_HIGH  = 1.100;
    parameter realtime T_ENABLE_LOW   = 0.932;
    parameter realtime T_DISABLE_HIGH = 1.059;
    parameter realtime T_DISABLE_LOW  = 1.167;

    // Input pulse widths of the sweep, as the model bench drives them on the
    // transistor path
    parameter realtime PULSE_FIRST = 0.3;
    parameter realtime PULSE_STEP  = 0.1;
    parameter int      PULSE_COUNT = 11;

    // ------------------------------------------------------------------------
    // Instances
    // ------------------------------------------------------------------------
    // dut takes the delay bench's stimulus and the pulse sweep, enabled, with
    // a pull-down on its pin. oe_high and oe_low take bench/oe_timing.sp's oe
    // edges with their inputs held high and low, each pin pulled to the rail
    // opposite its driven level.
    logic    a       = 1'b0;
    logic    oe      = 1'b0;
    wire     pad, ret, pad_high, ret_high, pad_low, ret_low;
    realtime input_rise, input_fall, pad_rise, pad_fall;

    pulldown (pad);
    pulldown (pad_high);
    pullup   (pad_low);

    gpio_out_model #(
        .T_RISE         (T_RISE),
        .T_FALL         (T_FALL),
        .T_RET_RISE     (T_RET_RISE),
        .T_RET_FALL     (T_RET_FALL),
        .REJECT_HIGH    (REJECT_HIGH),
        .REJECT_LOW     (REJECT_LOW),
        .DEFICIT_HIGH   (DEFICIT_HIGH),
        .DEFICIT_LOW    (DEFICIT_LOW),
        .RECOVERY_HIGH  (RECOVERY_HIGH),
        .RECOVERY_LOW   (RECOVERY_LOW),
        .T_ENABLE_HIGH  (T_ENABLE_HIGH),
        .T_ENABLE_LOW   (T_ENABLE_LOW),
        .T_DISABLE_HIGH (T_DISABLE_HIGH),
        .T_DISABLE_LOW  (T_DISABLE_LOW)
    ) dut (
        .a       (a),
        .oe      (1'b1),
        .ring_en (1'b0),
        .pad     (pad),
        .ret     (ret)
    );

    gpio_out_model #(
        .T_RISE         (T_RISE),
        .T_FALL         (T_FALL),
        .T_RET_RISE     (T_RET_RISE),
        .T_RET_FALL     (T_RET_FALL),
        .T_ENABLE_HIGH  (T_ENABLE_HIGH),
        .T_ENABLE_LOW   (T_ENABLE_LOW),
        .T_DISABLE_HIGH (T_DISABLE_HIGH),
        .T_DISABLE_LOW  (T_DISABLE_LOW)
    ) oe_high (
        .a       (1'b1),
        .oe      (oe),
        .ring_en (1'b0),
        .pad     (pad_high),
        .ret     (ret_high)
    );

    gpio_out_model #(
        .T_RISE         (T_RISE),
        .T_FALL         (T_FALL),
        .T_RET_RISE     (T_RET_RISE),
        .T_RET_FALL     (T_RET_FALL),
        .T_ENABLE_HIGH  (T_ENABLE_HIGH),
        .T_ENABLE_LOW   (T_ENABLE_LOW),
        .T_DISABLE_HIGH (T_DISABLE_HIGH),
        .T_DISABLE_LOW  (T_DISABLE_LOW)
    ) oe_low (
        .a       (1'b0),
        .oe      (oe),
        .ring_en (1'b0),
        .pad     (pad_low),
        .ret     (ret_low)
    );

    // ------------------------------------------------------------------------
    // Pulses
    // ------------------------------------------------------------------------
    // Pin pulse width of one input pulse from a settled base, 0 for none.
    // Each figure is named by polarity and width in 10 ps: model_pin_high_060.
    realtime pad_changes[$];

    always @(pad) pad_changes.push_back($realtime);

    task automatic pin_pulse(input logic level, input realtime width);
        int    first;
        string name;
        if (level)
            name = $sformatf("model_pin_high_%03d", $rtoi(width * 100.0 + 0.5));
        else
            name = $sformatf("model_pin_low_%03d", $rtoi(width * 100.0 + 0.5));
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

    // ------------------------------------------------------------------------
    // Enable and disable
    // ------------------------------------------------------------------------
    // As in bench/oe_timing.sp, oe crosses its 50 % point halfway up its
    // 100 ps edges at 5 and 15 ns. The model switches its pin in one step.
    realtime oe_rise, oe_fall;
    realtime high_on = -1.0, high_off = -1.0, low_on = -1.0, low_off = -1.0;

    always @(pad_high)
        if (pad_high === 1'b1)
            high_on = $realtime;
        else if (pad_high === 1'b0 && high_on >= 0.0)
            high_off = $realtime;

    always @(pad_low)
        if (pad_low === 1'b0)
            low_on = $realtime;
        else if (pad_low === 1'b1 && low_on >= 0.0)
            low_off = $realtime;

    initial begin
        #5.05 oe = 1'b1;
        oe_rise = $realtime;
        #10.0 oe = 1'b0;
        oe_fall = $realtime;
        #10.0;
        $display("model_t_enable_high = %0.4f", high_on - oe_rise);
        $display("model_t_enable_low = %0.4f", low_on - oe_rise);
        $display("model_t_disable_high = %0.4f", high_off - oe_fall);
        $display("model_t_disable_low = %0.4f", low_off - oe_fall);
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The input crosses its 50 % point halfway up its 100 ps edge.
    initial begin
        #2.05 a = 1'b1;
        input_rise = $realtime;
        #10.0 a = 1'b0;
        input_fall = $realtime;
        #9.95;
        $display("model_tpd_rise = %0.4f", pad_rise - input_rise);
        $display("model_tpd_fall = %0.4f", pad_fall - input_fall);
        for (int k = 0; k < PULSE_COUNT; k++)
            pin_pulse(1'b1, PULSE_FIRST + k * PULSE_STEP);
        for (int k = 0; k < PULSE_COUNT; k++)
            pin_pulse(1'b0, PULSE_FIRST + k * PULSE_STEP);
        $finish;
    end

    always @(posedge pad) pad_rise = $realtime;
    always @(negedge pad) pad_fall = $realtime;

endmodule

// ============================================================================
// gpio_out_tb.sv  cycle-exact bench of the model and the ring counter
// ============================================================================
`timescale 1ns / 1ps

module gpio_out_tb;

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
    parameter realtime T_ENABLE_HIGH  = 1.100;
    parameter realtime T_ENABLE_LOW   = 0.932;
    parameter realtime T_DISABLE_HIGH = 1.059;
    parameter realtime T_DISABLE_LOW  = 1.167;

    localparam int      WINDOW        = 32;
    localparam int      SETTLE_CYCLES = 4;
    localparam realtime CLK_PERIOD    = 10.0;
    localparam realtime BIT           = 5.0;
    localparam int      BITS          = 64;
    // The ring's pulses are longer than REJECT + RECOVERY of their level
    // with these defaults, so the period is the sum of the four delays.
    localparam realtime RING_PERIOD   = T_RISE + T_RET_FALL + T_FALL + T_RET_RISE;
    localparam realtime EPSILON       = 0.002;
    localparam realtime MARGIN        = 0.01;

    // ------------------------------------------------------------------------
    // Stimulus and instances
    // ------------------------------------------------------------------------
    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        a       = 1'b0;
    logic        ring_en = 1'b0;
    logic        oe      = 1'b1;
    logic        pull_up = 1'b0;
    wire         pad, ret;
    wire  [11:0] code;
    wire         done;

    // The pin carries a pull of pull strength, as a resistor to a rail: to
    // ground unless pull_up is set, as tri0 or pulldown would. The enable and
    // disable cases of a low pin pull it up, to the rail opposite the driven
    // level, as bench/oe_timing.sp does. A released pin then reads the pull's
    // level, with pull strength.
    assign (pull0, pull1) pad = pull_up;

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
        .RECOVERY_LOW  (RECOVERY_LOW),
        .T_ENABLE_HIGH  (T_ENABLE_HIGH),
        .T_ENABLE_LOW   (T_ENABLE_LOW),
        .T_DISABLE_HIGH (T_DISABLE_HIGH),
        .T_DISABLE_LOW  (T_DISABLE_LOW)
    ) dut (
        .a       (a),
        .oe      (oe),
        .ring_en (ring_en),
        .pad     (pad),
        .ret     (ret)
    );

    ring_counter_top #(
        .WINDOW (WINDOW)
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
    // Check bookkeeping
    // ------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Reference of the counter
    // ------------------------------------------------------------------------
    // Written from the counter's definition: the clk edge that samples start
    // clears the ring-domain count for one cycle, the window is high for the
    // next WINDOW cycles, and a divided ring edge counts when the window was
    // high two divided edges earlier.
    int      cycles_left = 0;
    realtime sampled_at  = 0.0;
    bit      clear_ref   = 1'b0;
    bit      window_ref  = 1'b0;
    bit      half_ref    = 1'b0;
    bit [1:0] history    = 2'b00;
    int      count_ref   = 0;
    realtime last_rise   = -1.0;

    always @(posedge clk) begin
        clear_ref <= start;
        if (start)
            sampled_at = $realtime;
        if (clear_ref) begin
            window_ref  <= 1'b1;
            cycles_left <= WINDOW;
        end else if (cycles_left > 0) begin
            cycles_left <= cycles_left - 1;
            if (cycles_left == 1)
                window_ref <= 1'b0;
        end
    end

    always @(posedge ret or negedge rst_n)
        if (!rst_n) half_ref <= 1'b0;
        else        half_ref <= ~half_ref;

    always @(posedge half_ref or posedge clear_ref)
        if (clear_ref) begin
            history   = 2'b00;
            count_ref = 0;
        end else begin
            if (history[1] && count_ref < 4095)
                count_ref++;
            history = {history[0], window_ref};
        end

    // ------------------------------------------------------------------------
    // Ring period
    // ------------------------------------------------------------------------
    int      period_checks = 0;

    always @(posedge ret)
        if (ring_en && oe) begin
            if (last_rise >= 0.0 && period_checks < 8) begin
                period_checks++;
                check($realtime - last_rise > RING_PERIOD - EPSILON
                      && $realtime - last_rise < RING_PERIOD + EPSILON,
                      $sformatf("ring period %0.4f ns, expected %0.4f ns",
                                $realtime - last_rise, RING_PERIOD));
            end
            last_rise = $realtime;
        end else begin
            last_rise = -1.0;
        end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    // An input edge must reach the pin exactly its delay later, and ret
    // exactly the return delay after that.
    task automatic data_edge(input logic value);
        realtime delay     = value ? T_RISE : T_FALL;
        realtime ret_delay = value ? T_RET_FALL : T_RET_RISE;
        logic    previous    = pad;
        a = value;
        fork
            begin
                #(delay - EPSILON);
                check(pad === previous, $sformatf("pin moved before %0.3f ns", delay));
                #(2 * EPSILON);
                check(pad === value, $sformatf("pin not %b %0.3f ns after the input", value, delay));
                #(ret_delay - 2 * EPSILON);
                check(ret === ~previous, "ret moved before its delay");
                #(2 * EPSILON);
                check(ret === ~value, $sformatf("ret not %b after its delay", ~value));
            end
        join_none
    endtask

    // Strength of the resolved pin: St for a driven pin, Pu for one that the
    // model has released to the pull.
    function automatic string pin_state();
        return $sformatf("%v", pad);
    endfunction

    // One oe edge with a settled data path. The pin must hold its state
    // until the edge's delay and take the new one after it: the driven
    // level (St) when enabled, the pull's level (Pu) when released.
    task automatic oe_edge(input logic value, input string label);
        realtime delay;
        string   held, taken;
        if (value)
            delay = a ? T_ENABLE_HIGH : T_ENABLE_LOW;
        else
            delay = a ? T_DISABLE_HIGH : T_DISABLE_LOW;
        held = pin_state();
        taken  = value ? (a ? "St1" : "St0") : (pull_up ? "Pu1" : "Pu0");
        oe = value;
        #(delay - EPSILON);
        check(pin_state() == held,
              $sformatf("%s: pin %s before %0.3f ns, expected %s", label, pin_state(), delay, held));
        #(2 * EPSILON);
        check(pin_state() == taken,
              $sformatf("%s: pin %s %0.3f ns after oe, expected %s", label, pin_state(), delay, taken));
        check(dut.pin === (value ? a : 1'bz),
              $sformatf("%s: the model drives %b, expected %b", label, dut.pin, value ? a : 1'bz));
        #(BIT);
        check(ret === ~pad, $sformatf("%s: ret %b with the pin at %b", label, ret, pad));
    endtask

    // Pin changes
    realtime pad_changes[$];

    always @(pad)
        pad_changes.push_back($realtime);

    // Shortening of a pulse's trailing edge, written from the model's law
    function automatic realtime law_deficit(input logic level, input realtime width);
        realtime reject   = level ? REJECT_HIGH : REJECT_LOW;
        realtime depth    = level ? DEFICIT_HIGH : DEFICIT_LOW;
        realtime recovery = level ? RECOVERY_HIGH : RECOVERY_LOW;
        realtime fraction;
        if (recovery <= 0.0)
            return 0.0;
        fraction = 1.0 - (width - reject) / recovery;
        if (fraction > 1.0)
            fraction = 1.0;
        return fraction > 0.0 ? depth * fraction * fraction : 0.0;
    endfunction

    // One input pulse from a settled base. A pulse at or above its rejection
    // width must move the pin exactly twice, at the times of the law, and a
    // shorter one must leave the pin unmoved.
    task automatic pulse(input logic level, input realtime width);
        realtime lead   = level ? T_RISE : T_FALL;
        realtime trail  = level ? T_FALL : T_RISE;
        realtime reject = level ? REJECT_HIGH : REJECT_LOW;
        realtime pin_end, start;
        int      first;
        string   label;

        if (level)
            label = $sformatf("%0.3f ns high pulse", width);
        else
            label = $sformatf("%0.3f ns low pulse", width);
        a = ~level;
        #(BIT);
        first = pad_changes.size();
        start = $realtime;
        a = level;
        #(width);
        a = ~level;
        #(lead + trail + BIT);
        if (width < reject) begin
            check(pad_changes.size() == first && pad === ~level,
                  $sformatf("%s below the rejection width moved the pin", label));
        end else begin
            pin_end = width + trail - law_deficit(level, width);
            check(pad_changes.size() == first + 2 && pad === ~level,
                  $sformatf("%s moved the pin %0d times", label, pad_changes.size() - first));
            if (pad_changes.size() == first + 2) begin
                check(pad_changes[first] > start + lead - EPSILON
                      && pad_changes[first] < start + lead + EPSILON,
                      $sformatf("%s: pin left its base %0.4f ns after the input, expected %0.4f ns",
                                label, pad_changes[first] - start, lead));
                check(pad_changes[first + 1] > start + pin_end - EPSILON
                      && pad_changes[first + 1] < start + pin_end + EPSILON,
                      $sformatf("%s: pin returned %0.4f ns after the input, expected %0.4f ns",
                                label, pad_changes[first + 1] - start, pin_end));
            end
        end
    endtask

    // One window from a start pulse driven on a falling clk edge. code must
    // equal the reference exactly, and done must rise exactly on its cycle.
    task automatic measure(input int expected_code, input bit use_reference, input string label);
        realtime done_at;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(posedge done);
        done_at = $realtime - sampled_at;
        check(done_at > (1 + WINDOW + SETTLE_CYCLES) * CLK_PERIOD - EPSILON
              && done_at < (1 + WINDOW + SETTLE_CYCLES) * CLK_PERIOD + EPSILON,
              $sformatf("%s: done %0.3f ns after start, expected %0.3f ns", label, done_at,
                        (1 + WINDOW + SETTLE_CYCLES) * CLK_PERIOD));
        @(negedge clk);
        if (use_reference)
            expected_code = count_ref;
        check(code === 12'(expected_code),
              $sformatf("%s: code %0d, expected %0d", label, code, expected_code));
        $display("%s: code %0d, expected %0d", label, code, expected_code);
    endtask

    initial begin
        int unsigned seed;
        int          code_before;

        seed = 7;

        // Data mode with the counter off and in reset
        repeat (4) @(negedge clk);
        for (int k = 0; k < BITS; k++) begin
            data_edge(1'($urandom(seed) % 2));
            seed = seed + 1;
            #(BIT);
        end
        check(code === 12'd0 && done === 1'b0, "counter outputs not held low while ring_en is low");

        // Pulses either side of the rejection widths, from both levels
        pulse(1'b1, REJECT_HIGH + MARGIN);
        pulse(1'b1, REJECT_HIGH - MARGIN);
        pulse(1'b0, REJECT_LOW + MARGIN);
        pulse(1'b0, REJECT_LOW - MARGIN);

        // Enable and disable of both levels, each pin pulled to the rail
        // opposite its driven level
        a = 1'b1;
        #(BIT);
        oe_edge(1'b0, "disable high");
        oe_edge(1'b1, "enable high");
        pull_up = 1'b1;
        a = 1'b0;
        #(BIT);
        oe_edge(1'b0, "disable low");
        oe_edge(1'b1, "enable low");

        // Input changes while disabled: the pin stays released and follows
        // the latest input once enabled
        oe_edge(1'b0, "disable low again");
        a = 1'b1;
        #(BIT);
        check(pin_state() == "Pu1" && dut.pin === 1'bz, "pin driven while disabled after a rose");
        a = 1'b0;
        #(0.3);
        a = 1'b1;
        #(BIT);
        check(pin_state() == "Pu1" && dut.pin === 1'bz, "pin driven while disabled after a pulse");
        pull_up = 1'b0;
        #(BIT);
        check(pin_state() == "Pu0", "pin not at the pull's level while disabled");
        oe_edge(1'b1, "enable after a rose");
        oe_edge(1'b0, "disable before a falls");
        a = 1'b0;
        #(BIT);
        oe_edge(1'b1, "enable after a fell");

        // Data edges still reach the pin with their own delays once enabled
        for (int k = 0; k < 8; k++) begin
            data_edge(~a);
            #(BIT);
        end

        // Ring mode, counter powered, then reset released
        a = 1'b0;
        #(BIT);
        ring_en = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        measure(0, 1'b1, "ring");
        check(count_ref > 0, "reference counted no edge");
        measure(0, 1'b1, "ring again");

        // A ring stuck at the pin must read 0, not the last code
        force dut.ret = 1'b0;
        measure(0, 1'b0, "stopped ring");
        release dut.ret;
        repeat (4) @(negedge clk);
        measure(0, 1'b1, "ring restarted");
        code_before = code;

        // oe low in ring mode: the pin is released to the pull, ret holds
        // still and the code reads 0. oe high again restarts the ring from
        // the pull's level, and the code comes back within one count.
        oe = 1'b0;
        repeat (2) @(negedge clk);
        check(pin_state() == "Pu0" && ret === 1'b1,
              $sformatf("ring disabled: pin %s and ret %b, expected Pu0 and 1", pin_state(), ret));
        measure(0, 1'b0, "ring disabled");
        oe = 1'b1;
        repeat (4) @(negedge clk);
        measure(0, 1'b1, "ring enabled again");
        check(int'(code) >= code_before - 1 && int'(code) <= code_before + 1,
              $sformatf("ring enabled again: code %0d, %0d before oe fell", code, code_before));

        // Counter off again
        ring_en = 1'b0;
        #(1.0);
        check(code === 12'd0 && done === 1'b0, "counter outputs not held low after ring_en falls");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200000;
        $display("timeout at %0.1f ns", $realtime);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

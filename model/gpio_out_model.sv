// ============================================================================
// gpio_out_model.sv  timed model of the output path and ring
// ============================================================================
`timescale 1ns / 1ps

module gpio_out_model #(
    parameter realtime T_RISE        = 1.06,
    parameter realtime T_FALL        = 1.03,
    parameter realtime T_RET_RISE    = 0.76,
    parameter realtime T_RET_FALL    = 0.08,
    parameter realtime REJECT_HIGH   = 0.52,
    parameter realtime REJECT_LOW    = 0.59,
    parameter realtime DEFICIT_HIGH  = 0.25,
    parameter realtime DEFICIT_LOW   = 0.21,
    parameter realtime RECOVERY_HIGH = 0.32,
    parameter realtime RECOVERY_LOW  = 0.61
) (
    input  logic a,
    input  logic ring_en,
    output logic pad,
    output logic ret
);

    // ------------------------------------------------------------------------
    // Pin law
    // ------------------------------------------------------------------------
    // Every input edge ends the pulse before it, of width w and level p:
    //
    //   w <  REJECT_p   the pulse is dropped, both its edges
    //   w >= REJECT_p   the edge reaches the pin T_edge - deficit_p(w) after
    //                   the input
    //
    //   deficit_p(w) = DEFICIT_p * max(0, 1 - (w - REJECT_p) / RECOVERY_p)
    //
    // An isolated pulse thus reaches the pin with the width
    // w + T_trail - T_lead - deficit_p(w), and a pulse longer than
    // REJECT_p + RECOVERY_p passes by transport delays alone. A pulse whose
    // pin width comes out at or below zero is dropped too. The model bench
    // fits the three figures of each polarity at each corner from a sweep of
    // pulses on the transistor path.
    //
    // The ramp is a straight-line fit. On transistors the pin width rises
    // steeply from zero just above the rejection width, and at the ss corners
    // a high pulse that has started the level shifter's flip is carried
    // through by its restore, so the pin width is not monotonic in w there
    // (at ss, 105 C a 0.7 ns high pulse reaches the pin for 0.68 ns and a
    // 0.8 ns one for 0.59 ns). Near the rejection width the model's pin width
    // can be off by 0.1 ns or more, and a pulse the transistors pass can be
    // dropped.
    //
    // A pulse is dropped only while the edge that started it is still in
    // flight, so REJECT must stay below T_RISE and T_FALL. On transistors a
    // dropped pulse still moves the pin part of the way (to 1.56 V for a
    // 0.5 ns high pulse at tt), and it can leave a shifter node part-switched
    // for a few ns, so a pulse that arrives then sees different delays. The
    // model's pin is never between levels, and its delays do not depend on
    // what went before beyond the last pulse width.
    function automatic realtime deficit(input logic level, input realtime width);
        realtime reject   = level ? REJECT_HIGH : REJECT_LOW;
        realtime depth    = level ? DEFICIT_HIGH : DEFICIT_LOW;
        realtime recovery = level ? RECOVERY_HIGH : RECOVERY_LOW;
        realtime fraction;
        if (recovery <= 0.0)
            return 0.0;
        fraction = 1.0 - (width - reject) / recovery;
        return fraction > 0.0 ? depth * fraction : 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Input mux and return
    // ------------------------------------------------------------------------
    // ret keeps inertial delays, so it drops pin pulses shorter than its own
    // delay. Short pulses through the return stage are not characterised.
    logic source;

    assign source = ring_en ? ret : a;
    assign #(T_RET_RISE, T_RET_FALL) ret = ~pad;

    // ------------------------------------------------------------------------
    // Pin edges
    // ------------------------------------------------------------------------
    // Kept edges are listed by input time, pin time and level, newest last,
    // and edges still in flight by pin time, oldest first. A dropped edge is
    // taken off the end of both lists. Each kept edge also schedules a tick
    // at its pin time, which drives every edge then due. A tick left behind
    // by a dropped edge finds nothing due. Ticks land on the 1 ps grid, so a
    // pin time within GRAIN of now counts as due.
    localparam int      HISTORY = 8;
    localparam realtime GRAIN   = 0.0005;

    realtime     kept_input[$];
    realtime     kept_pin[$];
    logic        kept_level[$];
    realtime     due_time[$];
    logic        due_level[$];
    int unsigned serial = 0;
    int unsigned tick   = 0;

    always @(tick)
        while (due_time.size() > 0 && due_time[0] <= $realtime + GRAIN) begin
            void'(due_time.pop_front());
            pad = due_level.pop_front();
        end

    // An unknown input clears every edge and makes the pin unknown at once.
    task automatic follow(input logic level);
        realtime now, width, delay, reject;
        logic    pulse;
        bit      drop;

        now = $realtime;
        if (level !== 1'b0 && level !== 1'b1) begin
            due_time.delete();
            due_level.delete();
            kept_input.delete();
            kept_pin.delete();
            kept_level.delete();
            pad = 1'bx;
            return;
        end

        if (kept_input.size() == 0) begin
            pulse = ~level;
            width = now + 1.0e6;
        end else begin
            pulse = kept_level[$];
            width = now - kept_input[$];
        end
        reject = pulse ? REJECT_HIGH : REJECT_LOW;
        delay  = (level ? T_RISE : T_FALL) - deficit(pulse, width);
        if (delay < 0.0)
            delay = 0.0;

        drop = due_time.size() > 0 && kept_input.size() > 0
               && (width < reject || now + delay <= kept_pin[$]);

        if (drop) begin
            void'(due_time.pop_back());
            void'(due_level.pop_back());
            void'(kept_input.pop_back());
            void'(kept_pin.pop_back());
            void'(kept_level.pop_back());
            return;
        end

        serial++;
        due_time.push_back(now + delay);
        due_level.push_back(level);
        kept_input.push_back(now);
        kept_pin.push_back(now + delay);
        kept_level.push_back(level);
        if (kept_input.size() > HISTORY) begin
            void'(kept_input.pop_front());
            void'(kept_pin.pop_front());
            void'(kept_level.pop_front());
        end
        tick <= #(delay) serial;
    endtask

    // The input is read once at time 0, since its first value can settle
    // before an event control is waiting for it.
    initial
        forever begin
            follow(source);
            @(source);
        end

endmodule

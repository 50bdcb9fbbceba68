// ============================================================================
// gpio_out_model.sv  timed model of the output path, output enable and ring
// ============================================================================
`timescale 1ns / 1ps

module gpio_out_model #(
    parameter realtime T_RISE         = 0.976,
    parameter realtime T_FALL         = 0.982,
    parameter realtime T_RET_RISE     = 0.265,
    parameter realtime T_RET_FALL     = 0.156,
    parameter realtime REJECT_HIGH    = 0.492,
    parameter realtime REJECT_LOW     = 0.649,
    parameter realtime DEFICIT_HIGH   = 0.290,
    parameter realtime DEFICIT_LOW    = 0.222,
    parameter realtime RECOVERY_HIGH  = 0.350,
    parameter realtime RECOVERY_LOW   = 0.685,
    parameter realtime T_ENABLE_HIGH  = 1.100,
    parameter realtime T_ENABLE_LOW   = 0.932,
    parameter realtime T_DISABLE_HIGH = 1.059,
    parameter realtime T_DISABLE_LOW  = 1.167
) (
    input  logic a,
    input  logic oe,
    input  logic ring_en,
    inout  wire  pad,
    output wire  ret
);

    // ------------------------------------------------------------------------
    // Where the model departs from the transistors
    // ------------------------------------------------------------------------
    // The model bench fits every parameter at each corner, and the defaults
    // above are those of tt.
    //
    // The pin is never between levels. Each pin edge is a step at the time
    // the transistors cross vddio/2, and the pin is released in one step at
    // the time the transistors have moved 0.3 V off the driven level. A pull
    // on the pin then sets the net at once, where the transistors' pin moves
    // with the time constant of the pull and the pin capacitance (2 ns for
    // 1 kohm and 2 pF). ret follows that step, so in ring mode with oe low
    // ret settles earlier in the model than on the transistors.
    //
    // Output enable. oe reaches the pin through a delay of the level the pin
    // is to drive, enable or disable, each a single figure measured with the
    // data path long settled. An oe pulse shorter than the delay of its
    // level is dropped, where on the transistors it may move the pin part of
    // the way. When an edge of a meets an edge of oe within the enable or
    // disable delay, the model switches the pin with the delay of whichever
    // level the data path holds at each moment: a data edge that lands
    // between the disable delays of the two levels can drive the pin for a
    // short time after the other level was released, and a data edge that
    // lands within the enable delay is seen at its own pin time, where on the
    // transistors the shifter and the enable gating race and the pin can
    // start early, late or with a short glitch. The model's data path runs
    // while oe is low, as the transistors' shifter does, so the pin follows
    // the latest a once enabled. oe does not change the data delays; on the
    // transistors a pin just enabled sees the pre-driver's gates settle for a
    // few hundred ps.
    //
    // Unknown values. An unknown oe makes the pin unknown wherever the data
    // path holds a level, and an unknown or released pin without a pull makes
    // ret unknown, which in ring mode makes the data path unknown until the
    // pin is driven from a known source again.
    //
    // Pulse law. A pulse just above the rejection width reaches the pin in
    // the model with a pin width taken from the fitted squared ramp below,
    // which follows the transistors only as far as a smooth curve can: the
    // worst miss at 0.6, 0.8 and 1.0 ns over the five corners was 0.044 ns,
    // a 0.6 ns high pulse at ss, -40 C (0.477 ns against 0.433 ns). The
    // rejection width is interpolated between widths 0.1 ns apart, so a
    // pulse within a few tens of ps of it can be passed by one and dropped
    // by the other. A dropped pulse still moves the transistors' pin part of
    // the way (to 1.0 V for a 0.4 ns high pulse at tt), and it can leave a
    // shifter node part-switched for a few ns, so a pulse that arrives then
    // sees different delays. The model's delays do not depend on what went
    // before beyond the last pulse width.
    //
    // Ring. ret keeps inertial delays, so it drops pin pulses shorter than
    // its own delay. Short pulses through the return stage are not
    // characterised.

    // ------------------------------------------------------------------------
    // Pin law
    // ------------------------------------------------------------------------
    // Every input edge ends the pulse before it, of width w and level p:
    //
    //   w <  REJECT_p   the pulse is dropped, both its edges
    //   w >= REJECT_p   the edge reaches the pin T_edge - deficit_p(w) after
    //                   the input
    //
    //   deficit_p(w) = DEFICIT_p * max(0, 1 - (w - REJECT_p) / RECOVERY_p)^2
    //
    // An isolated pulse thus reaches the pin with the width
    // w + T_trail - T_lead - deficit_p(w), and a pulse longer than
    // REJECT_p + RECOVERY_p passes by transport delays alone. A pulse whose
    // pin width comes out at or below zero is dropped too. The model bench
    // fits the three figures of each polarity at each corner from a sweep of
    // pulses on the transistor path: the deficit is taken against the
    // model's own transport width, so the fitted law also takes up the small
    // difference between the model's edge delays and the path's.
    //
    // On transistors the pin width rises steeply from zero just above the
    // rejection width and then approaches the transport width slowly, which
    // the squared ramp follows: a straight ramp fitted the same way was off
    // by 0.05 ns for a 0.7 ns low pulse at tt and by 0.06 ns for a 0.5 ns
    // low pulse at ff, -40 C, where the squared ramp is within 0.02 ns.
    //
    // A pulse is dropped only while the edge that started it is still in
    // flight, so REJECT must stay below T_RISE and T_FALL.
    function automatic realtime deficit(input logic level, input realtime width);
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

    // ------------------------------------------------------------------------
    // Input mux and return
    // ------------------------------------------------------------------------
    // ret is taken from the resolved pin, so a pull on the pin gives it a
    // value while the pin is released.
    logic source;
    logic drive;

    assign source = ring_en ? ret : a;
    assign #(T_RET_RISE, T_RET_FALL) ret = ~pad;

    // ------------------------------------------------------------------------
    // Output enable
    // ------------------------------------------------------------------------
    // oe delayed by the enable and disable times of each driven level. The
    // pin drives the data path's level while the gate of that level is open
    // and is released (z) while it is shut.
    logic gate_high, gate_low, pin;

    assign #(T_ENABLE_HIGH, T_DISABLE_HIGH) gate_high = oe;
    assign #(T_ENABLE_LOW, T_DISABLE_LOW) gate_low = oe;

    always @*
        case (drive)
            1'b1:    pin = gate_high === 1'b1 ? 1'b1 : gate_high === 1'b0 ? 1'bz : 1'bx;
            1'b0:    pin = gate_low  === 1'b1 ? 1'b0 : gate_low  === 1'b0 ? 1'bz : 1'bx;
            default: pin = gate_high === 1'b0 && gate_low === 1'b0 ? 1'bz : 1'bx;
        endcase

    assign pad = pin;

    // ------------------------------------------------------------------------
    // Data path edges
    // ------------------------------------------------------------------------
    // drive is the level the pin takes while enabled. Kept edges are listed
    // by input time, pin time and level, newest last, and edges still in
    // flight by pin time, oldest first. A dropped edge is taken off the end
    // of both lists. Each kept edge also schedules a tick at its pin time,
    // which drives every edge then due. A tick left behind by a dropped edge
    // finds nothing due. Ticks land on the 1 ps grid, so a pin time within
    // GRAIN of now counts as due.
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
            drive = due_level.pop_front();
        end

    // An unknown input clears every edge and makes the data path unknown at
    // once.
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
            drive = 1'bx;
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

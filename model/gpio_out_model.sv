// ============================================================================
// gpio_out_model.sv  timed model of the output path and ring
// ============================================================================
`timescale 1ns / 1ps

module gpio_out_model #(
    parameter realtime T_RISE     = 1.11,
    parameter realtime T_FALL     = 1.04,
    parameter realtime T_RET_RISE = 0.10,
    parameter realtime T_RET_FALL = 0.10
) (
    input  logic a,
    input  logic ring_en,
    output logic pad,
    output logic ret
);

    // ------------------------------------------------------------------------
    // Input mux, pin and return
    // ------------------------------------------------------------------------
    // The pin follows the selected input after the path's rise or fall delay,
    // and ret is the inverted pin after the return stage's delay. The delays
    // are inertial, as in the transistors, so a pulse shorter than the delay
    // does not reach the pin.
    logic source;

    assign source = ring_en ? ret : a;
    assign #(T_RISE, T_FALL) pad = source;
    assign #(T_RET_RISE, T_RET_FALL) ret = ~pad;

endmodule

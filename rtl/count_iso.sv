// ============================================================================
// count_iso.sv  isolation of the switched counter outputs
// ============================================================================
`timescale 1ns / 1ps

module count_iso (
    input  logic        ring_en,
    input  logic [11:0] code_raw,
    input  logic        done_raw,
    output logic [11:0] code,
    output logic        done
);

    // The gates sit on the always-on vdd and hold both outputs low while the
    // counter supply is off and its outputs float.
    assign code = code_raw & {12{ring_en}};
    assign done = done_raw & ring_en;

endmodule

// ============================================================================
// ring_counter_top.sv  ring counter with output isolation
// ============================================================================
`timescale 1ns / 1ps

module ring_counter_top #(
    parameter int WINDOW = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        ring,
    input  logic        ring_en,
    output logic [11:0] code,
    output logic        done
);

    logic [11:0] code_raw;
    logic        done_raw;

    ring_counter #(
        .WINDOW (WINDOW)
    ) counter (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .ring  (ring),
        .code  (code_raw),
        .done  (done_raw)
    );

    count_iso isolation (
        .ring_en  (ring_en),
        .code_raw (code_raw),
        .done_raw (done_raw),
        .code     (code),
        .done     (done)
    );

endmodule

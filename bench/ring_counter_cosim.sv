// ============================================================================
// ring_counter_cosim.sv  ring counter wrapper for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim connects the first node of each list to the leftmost bit of the
// vector, so din[3] is the first input node and dout[12] the first output.
module ring_counter_cosim (
    input  logic [3:0]  din,
    output logic [12:0] dout
);

    ring_counter #(
        .WINDOW (32)
    ) counter (
        .clk   (din[3]),
        .rst_n (din[2]),
        .start (din[1]),
        .ring  (din[0]),
        .code  (dout[11:0]),
        .done  (dout[12])
    );

endmodule

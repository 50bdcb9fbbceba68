// ============================================================================
// ring_counter.sv  ring-oscillator period counter
// ============================================================================
`timescale 1ns / 1ps

module ring_counter #(
    parameter int WINDOW = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        ring,
    output logic [11:0] code,
    output logic        done
);

    localparam int WIDTH = $clog2(WINDOW + 1);
    localparam int HOLD  = 4;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        OPEN,
        SETTLE,
        READY
    } phase_t;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic rst_meta_n, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // ------------------------------------------------------------------------
    // Window sequencer, clk domain
    // ------------------------------------------------------------------------
    phase_t           phase;
    logic [WIDTH-1:0] cycles;
    logic             window;
    logic             clear;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            phase  <= IDLE;
            cycles <= '0;
            window <= 1'b0;
            clear  <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (phase)
                IDLE, READY: begin
                    if (start) begin
                        phase <= CLEAR;
                        clear <= 1'b1;
                        done  <= 1'b0;
                    end
                end
                CLEAR: begin
                    phase  <= OPEN;
                    clear  <= 1'b0;
                    window <= 1'b1;
                    cycles <= '0;
                end
                OPEN: begin
                    if (cycles == WIDTH'(WINDOW - 1)) begin
                        phase  <= SETTLE;
                        window <= 1'b0;
                        cycles <= '0;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end
                SETTLE: begin
                    if (cycles == WIDTH'(HOLD - 1)) begin
                        phase <= READY;
                        done  <= 1'b1;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Divide-by-2 prescaler on the ring
    // ------------------------------------------------------------------------
    logic ring_half;

    always_ff @(posedge ring or negedge rst_n) begin
        if (!rst_n) ring_half <= 1'b0;
        else        ring_half <= ~ring_half;
    end

    // ------------------------------------------------------------------------
    // Count, divided ring domain
    // ------------------------------------------------------------------------
    // A start clears the count and the enable synchroniser asynchronously, so
    // a ring that has stopped reads 0 instead of the code of the last window.
    // The clear is released one clk cycle before the window opens.
    logic       ring_clear_n;
    logic [1:0] enable_sync;
    logic [11:0] count;

    assign ring_clear_n = rst_sync_n & ~clear;

    always_ff @(posedge ring_half or negedge ring_clear_n) begin
        if (!ring_clear_n) begin
            enable_sync <= 2'b00;
            count       <= '0;
        end else begin
            enable_sync <= {enable_sync[0], window};
            if (enable_sync[1] && count != 12'hfff)
                count <= count + 1'b1;
        end
    end

    assign code = count;

endmodule

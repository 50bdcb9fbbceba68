// ============================================================================
// two_cells.v  gated clock and AOI, pins out of SPICE order
// ============================================================================

module two_cells(clk, enable, test, a, y);
  input clk;
  input enable;
  input test;
  input [2:0] a;
  output [1:0] y;
  wire clk;
  wire enable;
  wire test;
  wire [2:0] a;
  wire [1:0] y;

  // Verilog model order of sg13g2_slgcp_1 is GCLK, GATE, CLK, SCE
  sg13g2_slgcp_1 gate_cell (
    .GCLK(y[1]),
    .GATE(enable),
    .CLK(clk),
    .SCE(test)
  );
  sg13g2_a21oi_1 aoi_cell (
    .A1(a[0]),
    .A2(a[1]),
    .B1(a[2]),
    .Y(y[0])
  );
endmodule

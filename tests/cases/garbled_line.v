// ============================================================================
// garbled_line.v  netlist with one line that does not parse
// ============================================================================

module garbled_line(a, y);
  input a;
  output y;
  wire a;
  wire y;
  sg13g2_inv_1 cell ( .A(a) .Y(y) );
endmodule

// ============================================================================
// unknown_cell.v  instance of a cell the kit lacks
// ============================================================================

module unknown_cell(a, y);
  input a;
  output y;
  wire a;
  wire y;

  sg13g2_inv_1 good_cell (
    .A(a),
    .Y(y)
  );
  sg13g2_nand5_1 bad_cell (
    .A(a),
    .Y(y)
  );
endmodule

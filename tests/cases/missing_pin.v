// ============================================================================
// missing_pin.v  NAND gate with one input left out
// ============================================================================

module missing_pin(a, y);
  input a;
  output y;
  wire a;
  wire y;

  sg13g2_nand2_1 cell (
    .A(a),
    .Y(y)
  );
endmodule

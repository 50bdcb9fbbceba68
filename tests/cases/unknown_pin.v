// ============================================================================
// unknown_pin.v  inverter with a pin name the kit lacks
// ============================================================================

module unknown_pin(a, y);
  input a;
  output y;
  wire a;
  wire y;

  sg13g2_inv_1 cell (
    .A(a),
    .Z(y)
  );
endmodule

// ============================================================================
// ties_and_assigns.v  constant pins, shared nets and port shorts
// ============================================================================

module ties_and_assigns(a, y, low, copy, pair);
  input a;
  output y;
  output low;
  output copy;
  output [1:0] pair;
  wire a;
  wire y;
  wire low;
  wire copy;
  wire [1:0] pair;
  wire first;
  wire second;

  sg13g2_nand2_1 tie_cell (
    .A(a),
    .B(1'b1),
    .Y(first)
  );
  assign second = first;
  sg13g2_nor2_1 use_cell (
    .A(second),
    .B(1'b0),
    .Y(y)
  );
  assign low = 1'b0;
  assign copy = a;
  assign pair = {1'b1, second};
endmodule

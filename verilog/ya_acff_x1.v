// ya_acff_x1: written by yardcells.views from the function declared in its source; it has no delays, because no committed Liberty holds the cell yet; do not edit
`timescale 1ns/1ps

module ya_acff_x1 (D, CK, Q);
  input D;
  input CK;
  output Q;

  reg IQ;
  always @(posedge CK) IQ <= D;

  assign Q = IQ;

endmodule

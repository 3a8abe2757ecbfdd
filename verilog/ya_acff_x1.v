// ya_acff_x1: written by yardcells.views from the function declared in its source and the delays of yardcells_tt_1p20V_27C.lib; do not edit
`timescale 1ns/1ps

module ya_acff_x1 (D, CK, Q);
  input D;
  input CK;
  output Q;

  reg IQ;
  always @(posedge CK) IQ <= D;

  assign Q = IQ;

  specify
    (posedge CK => (Q +: D)) = (0.233, 0.270);
    $setuphold(posedge CK, D, 0.345, 0.058);
    $width(posedge CK, 0.181);
    $width(negedge CK, 0.261);
  endspecify

endmodule

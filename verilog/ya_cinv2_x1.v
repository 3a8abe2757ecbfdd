// ya_cinv2_x1: written by yardcells.views from the function declared in its source and the delays of yardcells_tt_1p20V_27C.lib; do not edit
`timescale 1ns/1ps

module ya_cinv2_x1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A ^ B) ? 1'bz : ~A;

  specify
    (A => Y) = (0.187, 0.146, 0.059, 0.187, 0.071, 0.146);
    (B => Y) = (0.195, 0.152, 0.062, 0.195, 0.076, 0.152);
  endspecify

endmodule

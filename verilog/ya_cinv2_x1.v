// ya_cinv2_x1: written by yardcells.views from the function declared in its source and the delays of yardcells_tt_1p20V_27C.lib; do not edit
`timescale 1ns/1ps

module ya_cinv2_x1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A ^ B) ? 1'bz : ~A;

  specify
    (A => Y) = (0.189, 0.148, 0.065, 0.189, 0.079, 0.148);
    (B => Y) = (0.196, 0.153, 0.065, 0.196, 0.080, 0.153);
  endspecify

endmodule

// ya_cinv2_x1: written by yardcells.views from the function declared in its source; do not edit
`timescale 1ns/1ps

module ya_cinv2_x1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A ^ B) ? 1'bz : ~A;

endmodule

// Shift and loop behaviour of block/yardcells_block.v with the kit's flip-flops.
`timescale 1ns/1ps
module shift_tb;
  reg CLK = 0, SI = 0, LOOP = 0;
  wire SO;
  yardcells_block dut (.CLK(CLK), .SI(SI), .LOOP(LOOP), .SO(SO));
  always #5 CLK = ~CLK;

  integer k, errors = 0;
  reg [63:0] pattern = 64'hA5C3_0F96_3C5A_F00D;
  reg [7:0] ring;

  initial begin
    // sixteen registers, the voter copy and the output register: SO follows SI seventeen edges later
    for (k = 0; k < 64; k = k + 1) begin
      SI = pattern[k];
      @(posedge CLK); #2;
      if (k >= 17 && SO !== pattern[k - 17]) begin
        errors = errors + 1;
        $display("shift %0d: SO %b, expected %b", k, SO, pattern[k - 17]);
      end
    end

    // the last eight registers circulate their pattern whatever SI does; the voter and output stages
    // still hold bits from before the loop closed for the first edges, so the ring is taken from the ninth
    LOOP = 1;
    for (k = 0; k < 48; k = k + 1) begin
      SI = k[0];
      @(posedge CLK); #2;
      if (k >= 8 && k < 16)
        ring[k % 8] = SO;
      else if (k >= 16 && SO !== ring[k % 8]) begin
        errors = errors + 1;
        $display("loop %0d: SO %b, expected %b", k, SO, ring[k % 8]);
      end
    end
    if (ring == 8'h00 || ring == 8'hff) begin
      errors = errors + 1;
      $display("loop: the ring holds a constant %b", ring);
    end

    $display("errors %0d", errors);
    $finish;
  end
endmodule

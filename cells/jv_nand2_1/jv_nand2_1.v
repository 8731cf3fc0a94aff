// Two-input NAND, functional model.
`timescale 1ns / 1ps
`celldefine
module jv_nand2_1 (Y, A, B, VPWR, VGND, VPB, VNB);
  output Y;
  input A, B;
  inout VPWR, VGND, VPB, VNB;

  nand (Y, A, B);
endmodule
`endcelldefine

// Inverter, functional model.
`timescale 1ns / 1ps
`celldefine
module jv_inv_1 (Y, A, VPWR, VGND, VPB, VNB);
  output Y;
  input A;
  inout VPWR, VGND, VPB, VNB;

  not (Y, A);
endmodule
`endcelldefine

// Well tap, no logic.
`timescale 1ns / 1ps
`celldefine
module jv_tap_1 (VPWR, VGND);
  inout VPWR, VGND;
endmodule
`endcelldefine

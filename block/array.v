// Storage of the 4x4 latch array: one jv_dice_1 per gate line, every latch on one data line.
module jv_array (
  input         data,
  input  [15:0] gate,
  output [15:0] q
);

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : bit_cell
      (* keep *) jv_dice_1 latch (.D(data), .GATE(gate[bit_index]), .Q(q[bit_index]));
    end
  endgenerate

endmodule

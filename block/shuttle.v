// Shuttle block jv_shuttle: every drawn row cell in one placed and routed design.
module jv_shuttle (
  input  [1:0]  row,
  input  [1:0]  column,
  input         write,
  output [15:0] gate
);

  jv_decode decode (.row(row), .column(column), .write(write), .gate(gate));

endmodule

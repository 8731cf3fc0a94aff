// Shuttle block jv_shuttle: every drawn row cell in one placed and routed design.
module jv_shuttle (
  input  [1:0]  row,
  input  [1:0]  column,
  input         write,
  input         data,
  output [15:0] q,
  input  [3:0]  vote_first,
  input  [3:0]  vote_second,
  input  [3:0]  vote_third,
  output [3:0]  voted
);

  wire [15:0] gate;

  jv_decode decode (.row(row), .column(column), .write(write), .gate(gate));

  jv_array array (.data(data), .gate(gate), .q(q));

  jv_vote vote (.first(vote_first), .second(vote_second), .third(vote_third), .voted(voted));

endmodule

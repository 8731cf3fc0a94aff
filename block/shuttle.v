// Shuttle block jv_shuttle: every drawn row cell in one placed and routed design.
module jv_shuttle (
  input  [1:0]  row,
  input  [1:0]  column,
  input         write,
  output [15:0] gate,
  input  [3:0]  vote_first,
  input  [3:0]  vote_second,
  input  [3:0]  vote_third,
  output [3:0]  voted
);

  jv_decode decode (.row(row), .column(column), .write(write), .gate(gate));

  jv_vote vote (.first(vote_first), .second(vote_second), .third(vote_third), .voted(voted));

endmodule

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
  output [3:0]  voted,
  input         ring_inv_enable,
  input         ring_nand2_enable,
  input         ring_maj3_enable,
  output        ring_inv_out,
  output        ring_nand2_out,
  output        ring_maj3_out,
  input         chain_inv_launch,
  input         chain_nand2_launch,
  input         chain_maj3_launch,
  output        chain_inv_out,
  output        chain_nand2_out,
  output        chain_maj3_out,
  output        tie_high,
  output        tie_low
);

  wire [15:0] gate;

  jv_decode decode (.row(row), .column(column), .write(write), .gate(gate));

  jv_array array (.data(data), .gate(gate), .q(q));

  jv_vote vote (.first(vote_first), .second(vote_second), .third(vote_third), .voted(voted));

  jv_rings rings (.inv_enable(ring_inv_enable), .nand2_enable(ring_nand2_enable), .maj3_enable(ring_maj3_enable),
                  .inv_out(ring_inv_out), .nand2_out(ring_nand2_out), .maj3_out(ring_maj3_out));

  jv_chains chains (.inv_launch(chain_inv_launch), .nand2_launch(chain_nand2_launch), .maj3_launch(chain_maj3_launch),
                    .inv_out(chain_inv_out), .nand2_out(chain_nand2_out), .maj3_out(chain_maj3_out));

  // TIE LEVELS
  // Brought out to pins so that the tie cells' levels can be read on the chip; synthesis maps them onto jv_tie_1.
  assign tie_high = 1'b1;
  assign tie_low = 1'b0;

endmodule

// Votes three copies of a nibble and flags a vote with every bit high or any bit high.
module vote (
  input  [3:0] a,
  input  [3:0] b,
  input  [3:0] c,
  output [3:0] voted,
  output       all_high,
  output       any_high
);
  assign voted = (a & b) | (b & c) | (c & a);
  assign all_high = &voted;
  assign any_high = |voted;
endmodule

// Bitwise majority of three test words, left to ABC to map onto the library.
module jv_vote (
  input  [3:0] first,
  input  [3:0] second,
  input  [3:0] third,
  output [3:0] voted
);

  assign voted = (first & second) | (second & third) | (third & first);

endmodule

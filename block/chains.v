// Pulse-shrink chains of jv_inv_1, jv_nand2_1 and jv_maj3_1, 31 stages each behind a shaping stage of the same cell.
module jv_chains (
  input  inv_launch,
  input  nand2_launch,
  input  maj3_launch,
  output inv_out,
  output nand2_out,
  output maj3_out
);

  genvar stage;

  // INVERTER CHAIN
  wire [32:0] inv_node;
  assign inv_node[0] = inv_launch;
  generate
    for (stage = 0; stage < 32; stage = stage + 1) begin : inv_stage
      (* keep *) jv_inv_1 inverter (.A(inv_node[stage]), .Y(inv_node[stage + 1]));
    end
  endgenerate
  assign inv_out = inv_node[32];

  // NAND2 CHAIN
  // Every stage follows A with B tied high.
  wire [32:0] nand2_node;
  wire nand2_high;
  assign nand2_node[0] = nand2_launch;
  (* keep *) jv_tie_1 nand2_tie (.HI(nand2_high), .LO());
  generate
    for (stage = 0; stage < 32; stage = stage + 1) begin : nand2_stage
      (* keep *) jv_nand2_1 stage_gate (.A(nand2_node[stage]), .B(nand2_high), .Y(nand2_node[stage + 1]));
    end
  endgenerate
  assign nand2_out = nand2_node[32];

  // MAJ3 CHAIN
  // Every stage follows A with B tied high and C tied low, the side state of the maj3 ring.
  wire [32:0] maj3_node;
  wire maj3_high, maj3_low;
  assign maj3_node[0] = maj3_launch;
  (* keep *) jv_tie_1 maj3_tie (.HI(maj3_high), .LO(maj3_low));
  generate
    for (stage = 0; stage < 32; stage = stage + 1) begin : maj3_stage
      (* keep *) jv_maj3_1 majority (.A(maj3_node[stage]), .B(maj3_high), .C(maj3_low), .X(maj3_node[stage + 1]));
    end
  endgenerate
  assign maj3_out = maj3_node[32];

endmodule

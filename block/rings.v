// Seven-stage ring oscillators of jv_inv_1, jv_nand2_1 and jv_maj3_1, each closed through an enable NAND and buffered.
module jv_rings (
  input  inv_enable,
  input  nand2_enable,
  input  maj3_enable,
  output inv_out,
  output nand2_out,
  output maj3_out
);

  // INVERTER RING
  wire [6:0] inv_node;
  (* keep *) jv_nand2_1 inv_enable_nand (.A(inv_node[6]), .B(inv_enable), .Y(inv_node[0]));
  genvar stage;
  generate
    for (stage = 1; stage < 7; stage = stage + 1) begin : inv_stage
      (* keep *) jv_inv_1 inverter (.A(inv_node[stage - 1]), .Y(inv_node[stage]));
    end
  endgenerate
  (* keep *) jv_buf_2 inv_buffer (.A(inv_node[0]), .X(inv_out));

  // NAND2 RING
  // Every stage has the enable on its B input.
  wire [6:0] nand2_node;
  generate
    for (stage = 0; stage < 7; stage = stage + 1) begin : nand2_stage
      (* keep *) jv_nand2_1 stage_gate (.A(nand2_node[(stage + 6) % 7]), .B(nand2_enable), .Y(nand2_node[stage]));
    end
  endgenerate
  (* keep *) jv_buf_2 nand2_buffer (.A(nand2_node[0]), .X(nand2_out));

  // MAJ3 RING
  // Each jv_maj3_1 follows A with B held high by the enable and C held low by its complement.
  wire [13:0] maj3_node;
  wire maj3_enable_n;
  (* keep *) jv_inv_1 maj3_enable_inverter (.A(maj3_enable), .Y(maj3_enable_n));
  (* keep *) jv_nand2_1 maj3_enable_nand (.A(maj3_node[13]), .B(maj3_enable), .Y(maj3_node[0]));
  generate
    for (stage = 0; stage < 7; stage = stage + 1) begin : maj3_stage
      (* keep *) jv_maj3_1 majority (.A(maj3_node[2 * stage]), .B(maj3_enable), .C(maj3_enable_n), .X(maj3_node[2 * stage + 1]));
      if (stage < 6) begin : follower
        (* keep *) jv_inv_1 inverter (.A(maj3_node[2 * stage + 1]), .Y(maj3_node[2 * stage + 2]));
      end
    end
  endgenerate
  (* keep *) jv_buf_2 maj3_buffer (.A(maj3_node[0]), .X(maj3_out));

endmodule

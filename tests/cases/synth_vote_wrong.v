// A netlist of vote that is deliberately not equivalent to it: bit 2 votes with c[1] in place of c[2].
module vote (a, b, c, voted, all_high, any_high);
  input [3:0] a;
  input [3:0] b;
  input [3:0] c;
  output [3:0] voted;
  output all_high;
  output any_high;
  wire low_pair_all_n, high_pair_all_n, low_pair_all, high_pair_all, all_n;
  wire [3:0] voted_n;
  wire low_pair_any, high_pair_any, low_pair_none, high_pair_none;

  // VOTE
  jv_maj3_1 vote0 (.A(a[0]), .B(b[0]), .C(c[0]), .X(voted[0]));
  jv_maj3_1 vote1 (.A(a[1]), .B(b[1]), .C(c[1]), .X(voted[1]));
  jv_maj3_1 vote2 (.A(a[2]), .B(b[2]), .C(c[1]), .X(voted[2]));
  jv_maj3_1 vote3 (.A(a[3]), .B(b[3]), .C(c[3]), .X(voted[3]));

  // ALL HIGH
  jv_nand2_1 all_low (.A(voted[0]), .B(voted[1]), .Y(low_pair_all_n));
  jv_nand2_1 all_high_pair (.A(voted[2]), .B(voted[3]), .Y(high_pair_all_n));
  jv_inv_1 all_low_inv (.A(low_pair_all_n), .Y(low_pair_all));
  jv_inv_1 all_high_inv (.A(high_pair_all_n), .Y(high_pair_all));
  jv_nand2_1 all_join (.A(low_pair_all), .B(high_pair_all), .Y(all_n));
  jv_inv_1 all_out (.A(all_n), .Y(all_high));

  // ANY HIGH
  jv_inv_1 any_inv0 (.A(voted[0]), .Y(voted_n[0]));
  jv_inv_1 any_inv1 (.A(voted[1]), .Y(voted_n[1]));
  jv_inv_1 any_inv2 (.A(voted[2]), .Y(voted_n[2]));
  jv_inv_1 any_inv3 (.A(voted[3]), .Y(voted_n[3]));
  jv_nand2_1 any_low (.A(voted_n[0]), .B(voted_n[1]), .Y(low_pair_any));
  jv_nand2_1 any_high_pair (.A(voted_n[2]), .B(voted_n[3]), .Y(high_pair_any));
  jv_inv_1 any_low_inv (.A(low_pair_any), .Y(low_pair_none));
  jv_inv_1 any_high_inv (.A(high_pair_any), .Y(high_pair_none));
  jv_nand2_1 any_join (.A(low_pair_none), .B(high_pair_none), .Y(any_high));
endmodule

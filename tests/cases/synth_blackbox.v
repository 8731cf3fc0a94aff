// Votes one bit through a module that no library cell implements.
(* blackbox *)
module opaque_vote (input a, input b, input c, output x);
endmodule

module vote (input a, input b, input c, output x);
  opaque_vote inner (.a(a), .b(b), .c(c), .x(x));
endmodule

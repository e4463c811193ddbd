// connection list with a missing comma
module read_syntax (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_inv inv (.A(A) .Y(a_n));
  gs_t_nlatch hold (.A(a_n), .CLK(CLK), .Y(Q));
endmodule

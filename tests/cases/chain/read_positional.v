// instance connected by position
module read_positional (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_inv inv (A, a_n);
  gs_t_nlatch hold (.A(a_n), .CLK(CLK), .Y(Q));
endmodule

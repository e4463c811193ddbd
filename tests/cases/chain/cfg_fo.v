// fo-data chain: one latch, last in the chain
module cfg_fo (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_inv inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.A(a_n), .CLK(CLK), .Y(Q));
endmodule

// n-latch followed by an n-dynamic block
module cfg_latch_first (CLK, A, Q);
  input CLK, A;
  output Q;
  wire h;

  gs_t_nlatch hold (.A(A), .CLK(CLK), .Y(h));
  gs_t_ndyn dyn (.A(h), .CLK(CLK), .Y(Q));
endmodule

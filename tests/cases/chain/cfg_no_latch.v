// n-data chain of one dynamic block
module cfg_no_latch (CLK, A, Q);
  input CLK, A;
  output Q;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(Q));
endmodule

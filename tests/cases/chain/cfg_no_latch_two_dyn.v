// n-data chain of two dynamic blocks
module cfg_no_latch_two_dyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, y1_n;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_inv inv (.A(y1), .Y(y1_n));
  gs_t_ndyn dyn2 (.A(y1_n), .CLK(CLK), .Y(Q));
endmodule

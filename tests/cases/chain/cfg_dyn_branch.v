// n-dynamic into its n-latch and, on a branch, straight into a p-latch
module cfg_dyn_branch (CLK, A, Q, P);
  input CLK, A;
  output Q, P;
  wire y;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
  gs_t_platch other (.A(y), .CLK(CLK), .Y(P));
endmodule

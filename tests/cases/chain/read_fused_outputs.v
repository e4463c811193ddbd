// outputs of an fo-n-data chain and an fo-p-data chain on one net
module read_fused_outputs (CLK, A, Q);
  input CLK, A;
  output Q;

  gs_t_nlatch nhold (.A(A), .CLK(CLK), .Y(Q));
  gs_t_platch phold (.A(A), .CLK(CLK), .Y(Q));
endmodule

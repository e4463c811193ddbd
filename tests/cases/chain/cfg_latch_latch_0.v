// two adjacent n-latches
module cfg_latch_latch_0 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire h;

  gs_t_nlatch hold1 (.A(A), .CLK(CLK), .Y(h));
  gs_t_nlatch hold2 (.A(h), .CLK(CLK), .Y(Q));
endmodule

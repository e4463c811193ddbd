// two n-latches with one inverter between them
module cfg_latch_latch_1 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire h, h_n;

  gs_t_nlatch hold1 (.A(A), .CLK(CLK), .Y(h));
  gs_t_inv inv (.A(h), .Y(h_n));
  gs_t_nlatch hold2 (.A(h_n), .CLK(CLK), .Y(Q));
endmodule

// two n-latches in a ring
module loop_latch (CLK, Q);
  input CLK;
  output Q;
  wire h1, h2;

  gs_t_nlatch hold1 (.A(h2), .CLK(CLK), .Y(h1));
  gs_t_nlatch hold2 (.A(h1), .CLK(CLK), .Y(h2));
  gs_t_inv drive (.A(h2), .Y(Q));
endmodule

// n-latch into n-dynamic
module nlatch_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, h;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_nlatch hold (.A(y1), .CLK(CLK), .Y(h));
  gs_t_ndyn dyn2 (.A(h), .CLK(CLK), .Y(Q));
endmodule

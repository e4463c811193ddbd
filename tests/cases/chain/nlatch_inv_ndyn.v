// n-latch into n-dynamic through one inverter
module nlatch_inv_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, h, h_n;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_nlatch hold (.A(y1), .CLK(CLK), .Y(h));
  gs_t_inv inv (.A(h), .Y(h_n));
  gs_t_ndyn dyn2 (.A(h_n), .CLK(CLK), .Y(Q));
endmodule

// n-dynamic into n-latch through one inverter
module cfg_ndyn_nlatch_1 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y, y_n;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_inv inv (.A(y), .Y(y_n));
  gs_t_nlatch hold (.A(y_n), .CLK(CLK), .Y(Q));
endmodule

// n-dynamic into n-latch through two inverters
module cfg_ndyn_nlatch_2 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y, y_n, y_p;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_inv inv1 (.A(y), .Y(y_n));
  gs_t_inv inv2 (.A(y_n), .Y(y_p));
  gs_t_nlatch hold (.A(y_p), .CLK(CLK), .Y(Q));
endmodule

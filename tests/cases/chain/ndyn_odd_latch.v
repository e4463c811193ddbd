// n-dynamic into n-latch through one inverter, in a chain with a latch pair
module ndyn_odd_latch (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y, y_n, h;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_inv inv (.A(y), .Y(y_n));
  gs_t_nlatch hold1 (.A(y_n), .CLK(CLK), .Y(h));
  gs_t_nlatch hold2 (.A(h), .CLK(CLK), .Y(Q));
endmodule

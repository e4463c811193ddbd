// n-latch into n-latch through one inverter
module latch_latch_odd (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y, h1, h1_n;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_nlatch hold1 (.A(y), .CLK(CLK), .Y(h1));
  gs_t_inv inv (.A(h1), .Y(h1_n));
  gs_t_nlatch hold2 (.A(h1_n), .CLK(CLK), .Y(Q));
endmodule

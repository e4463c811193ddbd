// n-dynamic into two n-latches, one of them through an inverter
module cfg_fanout (CLK, A, Q1, Q2);
  input CLK, A;
  output Q1, Q2;
  wire y, y_n;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_nlatch hold1 (.A(y), .CLK(CLK), .Y(Q1));
  gs_t_inv inv (.A(y), .Y(y_n));
  gs_t_nlatch hold2 (.A(y_n), .CLK(CLK), .Y(Q2));
endmodule

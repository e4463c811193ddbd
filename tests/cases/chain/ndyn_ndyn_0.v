// n-dynamic into n-dynamic, no inverter
module ndyn_ndyn_0 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, y2;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_ndyn dyn2 (.A(y1), .CLK(CLK), .Y(y2));
  gs_t_nlatch hold (.A(y2), .CLK(CLK), .Y(Q));
endmodule

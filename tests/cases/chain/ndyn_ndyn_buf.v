// n-dynamic into n-dynamic through a two-stage buffer
module ndyn_ndyn_buf (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, y1_p, y2;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_buf buf1 (.A(y1), .Y(y1_p));
  gs_t_ndyn dyn2 (.A(y1_p), .CLK(CLK), .Y(y2));
  gs_t_nlatch hold (.A(y2), .CLK(CLK), .Y(Q));
endmodule

// n-dynamic into n-dynamic by paths of both parities
module ndyn_mixed_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, y1_n, x, y2;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_inv inv (.A(y1), .Y(y1_n));
  gs_t_nand2 merge (.A(y1), .B(y1_n), .Y(x));
  gs_t_ndyn dyn2 (.A(x), .CLK(CLK), .Y(y2));
  gs_t_nlatch hold (.A(y2), .CLK(CLK), .Y(Q));
endmodule

// n-dynamic into n-dynamic through a static-nonmonotonic cell
module ndyn_xor_ndyn (CLK, A, B, Q);
  input CLK, A, B;
  output Q;
  wire y1, x, y2;

  gs_t_ndyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_xor2 mix (.A(y1), .B(B), .Y(x));
  gs_t_ndyn dyn2 (.A(x), .CLK(CLK), .Y(y2));
  gs_t_nlatch hold (.A(y2), .CLK(CLK), .Y(Q));
endmodule

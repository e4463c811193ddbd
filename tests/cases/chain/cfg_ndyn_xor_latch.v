// n-dynamic into n-latch through a static-nonmonotonic cell
module cfg_ndyn_xor_latch (CLK, A, B, Q);
  input CLK, A, B;
  output Q;
  wire y, x;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_xor2 mix (.A(y), .B(B), .Y(x));
  gs_t_nlatch hold (.A(x), .CLK(CLK), .Y(Q));
endmodule

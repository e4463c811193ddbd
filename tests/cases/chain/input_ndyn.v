// chain input into an n-dynamic block
module input_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

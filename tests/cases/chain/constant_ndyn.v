// constant into an n-dynamic block
module constant_ndyn (CLK, Q);
  input CLK;
  output Q;
  wire y;

  gs_t_ndyn dyn (.A(1'b1), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

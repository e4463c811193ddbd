// p-latch into n-dynamic, as in the TSPC register
module platch_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire x, y;

  gs_t_platch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_ndyn dyn (.A(x), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

// n-latch into p-dynamic
module nlatch_pdyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire x, y;

  gs_t_nlatch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_pdyn dyn (.A(x), .CLK(CLK), .Y(y));
  gs_t_platch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

// p-latch into n-dynamic through one inverter
module platch_inv_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire x, x_n, y;

  gs_t_platch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_inv inv (.A(x), .Y(x_n));
  gs_t_ndyn dyn (.A(x_n), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

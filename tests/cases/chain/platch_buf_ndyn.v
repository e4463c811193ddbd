// p-latch into n-dynamic through a two-stage buffer
module platch_buf_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire x, x_buf, y;

  gs_t_platch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_buf buffer (.A(x), .Y(x_buf));
  gs_t_ndyn dyn (.A(x_buf), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

// clock through a two-stage buffer
module clk_buffer (CLK, A, Q);
  input CLK, A;
  output Q;
  wire ck, x, y;

  gs_t_buf ckbuf (.A(CLK), .Y(ck));
  gs_t_platch sample (.A(A), .CLK(ck), .Y(x));
  gs_t_ndyn dyn (.A(x), .CLK(ck), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(ck), .Y(Q));
endmodule

// clock through two inverters
module clk_two_inverters (CLK, A, Q);
  input CLK, A;
  output Q;
  wire ck_n, ck, x, y;

  gs_t_inv ckinv1 (.A(CLK), .Y(ck_n));
  gs_t_inv ckinv2 (.A(ck_n), .Y(ck));
  gs_t_platch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_ndyn dyn (.A(x), .CLK(ck), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(ck), .Y(Q));
endmodule

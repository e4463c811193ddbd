// latch on an inverted clock
module clk_inverted (CLK, A, Q);
  input CLK, A;
  output Q;
  wire ck_n, x;

  gs_t_platch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_inv ckinv (.A(CLK), .Y(ck_n));
  gs_t_nlatch hold (.A(x), .CLK(ck_n), .Y(Q));
endmodule

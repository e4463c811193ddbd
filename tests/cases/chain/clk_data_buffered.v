// buffered clock into the data pin of an inverter
module clk_data_buffered (CLK, A, Q);
  input CLK, A;
  output Q;
  wire ck, ck_n, x;

  gs_t_buf ckbuf (.A(CLK), .Y(ck));
  gs_t_platch sample (.A(A), .CLK(ck), .Y(x));
  gs_t_inv leak (.A(ck), .Y(ck_n));
  gs_t_nlatch hold (.A(x), .CLK(ck), .Y(Q));
endmodule

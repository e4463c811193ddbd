// clock through a NAND2 gate
module clk_gated (CLK, EN, A, Q);
  input CLK, EN, A;
  output Q;
  wire ck_n, ck;

  gs_t_nand2 gate (.A(CLK), .B(EN), .Y(ck_n));
  gs_t_inv ckinv (.A(ck_n), .Y(ck));
  gs_t_nlatch hold (.A(A), .CLK(ck), .Y(Q));
endmodule

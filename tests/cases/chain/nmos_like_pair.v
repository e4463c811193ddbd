// NMOS-like p-latch into NMOS-like n-latch
module nmos_like_pair (CLK, A, B, Q);
  input CLK, A, B;
  output Q;
  wire p;

  gs_platch_nor2_x1 sample (.A(A), .B(B), .CLK(CLK), .Q(p));
  gs_nlatch_nand2_x1 hold (.A(p), .B(p), .CLK(CLK), .Q(Q));
endmodule

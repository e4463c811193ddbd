// p-latch into p-dynamic
module platch_pdyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, h;

  gs_t_pdyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_platch hold (.A(y1), .CLK(CLK), .Y(h));
  gs_t_pdyn dyn2 (.A(h), .CLK(CLK), .Y(Q));
endmodule

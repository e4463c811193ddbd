// p-dynamic into p-dynamic, no inverter
module pdyn_pdyn_0 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, y2;

  gs_t_pdyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_pdyn dyn2 (.A(y1), .CLK(CLK), .Y(y2));
  gs_t_platch hold (.A(y2), .CLK(CLK), .Y(Q));
endmodule

// p-dynamic into p-dynamic through one inverter
module pdyn_pdyn_1 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y1, y1_n, y2;

  gs_t_pdyn dyn1 (.A(A), .CLK(CLK), .Y(y1));
  gs_t_inv inv (.A(y1), .Y(y1_n));
  gs_t_pdyn dyn2 (.A(y1_n), .CLK(CLK), .Y(y2));
  gs_t_platch hold (.A(y2), .CLK(CLK), .Y(Q));
endmodule

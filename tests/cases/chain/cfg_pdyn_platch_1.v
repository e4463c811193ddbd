// p-dynamic into p-latch through one inverter
module cfg_pdyn_platch_1 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y, y_n;

  gs_t_pdyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_inv inv (.A(y), .Y(y_n));
  gs_t_platch hold (.A(y_n), .CLK(CLK), .Y(Q));
endmodule

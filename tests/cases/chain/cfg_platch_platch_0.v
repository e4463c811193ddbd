// two adjacent p-latches
module cfg_platch_platch_0 (CLK, A, Q);
  input CLK, A;
  output Q;
  wire h;

  gs_t_platch hold1 (.A(A), .CLK(CLK), .Y(h));
  gs_t_platch hold2 (.A(h), .CLK(CLK), .Y(Q));
endmodule

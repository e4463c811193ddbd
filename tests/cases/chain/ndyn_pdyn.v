// n-dynamic into p-dynamic
module ndyn_pdyn (CLK, A, QN, QP);
  input CLK, A;
  output QN, QP;
  wire yn, yp;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(yn));
  gs_t_nlatch hold (.A(yn), .CLK(CLK), .Y(QN));
  gs_t_pdyn pdyn (.A(yn), .CLK(CLK), .Y(yp));
  gs_t_platch phold (.A(yp), .CLK(CLK), .Y(QP));
endmodule

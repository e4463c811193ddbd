// p-dynamic into n-dynamic
module pdyn_ndyn (CLK, A, QN, QP);
  input CLK, A;
  output QN, QP;
  wire yp, yn;

  gs_t_pdyn dyn (.A(A), .CLK(CLK), .Y(yp));
  gs_t_platch hold (.A(yp), .CLK(CLK), .Y(QP));
  gs_t_ndyn ndyn (.A(yp), .CLK(CLK), .Y(yn));
  gs_t_nlatch nhold (.A(yn), .CLK(CLK), .Y(QN));
endmodule

// n-dynamic into p-dynamic through one inverter
module ndyn_inv_pdyn (CLK, A, QN, QP);
  input CLK, A;
  output QN, QP;
  wire yn, yn_n, yp;

  gs_t_ndyn dyn (.A(A), .CLK(CLK), .Y(yn));
  gs_t_nlatch hold (.A(yn), .CLK(CLK), .Y(QN));
  gs_t_inv inv (.A(yn), .Y(yn_n));
  gs_t_pdyn pdyn (.A(yn_n), .CLK(CLK), .Y(yp));
  gs_t_platch phold (.A(yp), .CLK(CLK), .Y(QP));
endmodule

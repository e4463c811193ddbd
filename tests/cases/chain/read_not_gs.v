// instance of a cell outside the gs_* library
module read_not_gs (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  inv_x1 inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.A(a_n), .CLK(CLK), .Y(Q));
endmodule

// cell whose static stage annotation differs from its devices
module read_bad_static (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_inv_bad inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.A(a_n), .CLK(CLK), .Y(Q));
endmodule

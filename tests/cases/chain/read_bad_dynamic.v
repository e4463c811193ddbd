// cell whose clocked stage annotation differs from its devices
module read_bad_dynamic (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y;

  gs_t_ndyn_bad dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

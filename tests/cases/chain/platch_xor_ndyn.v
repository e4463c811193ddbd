// p-latch into n-dynamic through an XOR
module platch_xor_ndyn (CLK, A, B, Q);
  input CLK, A, B;
  output Q;
  wire x, x_mix, y;

  gs_t_platch sample (.A(A), .CLK(CLK), .Y(x));
  gs_t_xor2 mix (.A(x), .B(B), .Y(x_mix));
  gs_t_ndyn dyn (.A(x_mix), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

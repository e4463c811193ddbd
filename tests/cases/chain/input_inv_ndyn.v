// chain input through an inverter into an n-dynamic block
module input_inv_ndyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n, y;

  gs_t_inv inv (.A(A), .Y(a_n));
  gs_t_ndyn dyn (.A(a_n), .CLK(CLK), .Y(y));
  gs_t_nlatch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

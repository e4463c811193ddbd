// input pin left out of the connection list
module read_missing_pin (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_inv inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.CLK(CLK), .Y(Q));
endmodule

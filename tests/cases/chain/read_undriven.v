// latch input on a net that nothing drives
module read_undriven (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n, floating;

  gs_t_inv inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.A(floating), .CLK(CLK), .Y(Q));
endmodule

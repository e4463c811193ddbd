// output port that nothing drives
module read_undriven_output (CLK, A, Q, R);
  input CLK, A;
  output Q;
  output R;

  gs_t_nlatch hold (.A(A), .CLK(CLK), .Y(Q));
endmodule

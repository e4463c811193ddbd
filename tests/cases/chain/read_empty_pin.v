// input pin connected to nothing
module read_empty_pin (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_inv inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.A(), .CLK(CLK), .Y(Q));
endmodule

// static-nonmonotonic cell between chain input and latch
module input_xor_latch (CLK, A, B, Q);
  input CLK, A, B;
  output Q;
  wire x;

  gs_t_xor2 mix (.A(A), .B(B), .Y(x));
  gs_t_nlatch hold (.A(x), .CLK(CLK), .Y(Q));
endmodule

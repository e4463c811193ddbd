// chain input into a p-dynamic block
module input_pdyn (CLK, A, Q);
  input CLK, A;
  output Q;
  wire y;

  gs_t_pdyn dyn (.A(A), .CLK(CLK), .Y(y));
  gs_t_platch hold (.A(y), .CLK(CLK), .Y(Q));
endmodule

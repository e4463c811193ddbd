// two n-latches in a ring fed from a chain input
module loop_latch_reached (CLK, A, Q);
  input CLK, A;
  output Q;
  wire x, h1, h2;

  gs_t_nand2 entry (.A(A), .B(h2), .Y(x));
  gs_t_nlatch hold1 (.A(x), .CLK(CLK), .Y(h1));
  gs_t_nlatch hold2 (.A(h1), .CLK(CLK), .Y(h2));
  gs_t_inv drive (.A(h2), .Y(Q));
endmodule

// two-instance block
module two (A, Y);
  input A;
  output Y;
  wire n;
  gs_xor2_x1 u1 (.A(A), .B(A), .Y(n));
  gs_xor2_x1 u2 (.A(n), .B(A), .Y(Y));
endmodule

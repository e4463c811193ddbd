// latch with its clock tied high
module clk_constant (A, Q);
  input A;
  output Q;

  gs_t_nlatch hold (.A(A), .CLK(1'b1), .Y(Q));
endmodule

// two registers on two clock ports
module clk_two_ports (CLK1, CLK2, D, Q);
  input CLK1, CLK2, D;
  output Q;
  wire q1;

  gs_dfftspc_r_x1 ff1 (.D(D), .CLK(CLK1), .Q(q1));
  gs_dfftspc_r_x1 ff2 (.D(q1), .CLK(CLK2), .Q(Q));
endmodule

// clock into the data pin of a register
module clk_data_pin (CLK, D, Q1, Q2);
  input CLK, D;
  output Q1, Q2;

  gs_dfftspc_r_x1 ff1 (.D(D), .CLK(CLK), .Q(Q1));
  gs_dfftspc_r_x1 ff2 (.D(CLK), .CLK(CLK), .Q(Q2));
endmodule

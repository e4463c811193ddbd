// two TSPC registers in series
module tspc_shift (CLK, D, Q);
  input CLK, D;
  output Q;
  wire q1;

  gs_dfftspc_r_x1 ff1 (.D(D), .CLK(CLK), .Q(q1));
  gs_dfftspc_r_x1 ff2 (.D(q1), .CLK(CLK), .Q(Q));
endmodule

// one TSPC register
module tspc_register (CLK, D, Q);
  input CLK, D;
  output Q;

  gs_dfftspc_r_x1 ff (.D(D), .CLK(CLK), .Q(Q));
endmodule

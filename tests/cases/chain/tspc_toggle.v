// TSPC register that toggles through an XOR
module tspc_toggle (CLK, T, Q);
  input CLK, T;
  output Q;
  wire d;

  gs_xor2_x1 flip (.A(Q), .B(T), .Y(d));
  gs_dfftspc_r_x1 ff (.D(d), .CLK(CLK), .Q(Q));
endmodule

// ring of two inverters
module loop_static (CLK, Q);
  input CLK;
  output Q;
  wire r1, r2;

  gs_t_inv ring1 (.A(r2), .Y(r1));
  gs_t_inv ring2 (.A(r1), .Y(r2));
  gs_t_nlatch hold (.A(r1), .CLK(CLK), .Y(Q));
endmodule

// divider of latch pairs only
// A two-bit Johnson count made of gs_platch_nor2_x1 and gs_nlatch_nand2_x1 pairs, with an
// extra n-latch as the inverter, and the enable decoded by one more pair. The NMOS-like
// latches pass a rising output through while they hold, so the count never falls again.
`default_nettype none
module pair_divider (CLK, LOAD, ENB);
  input CLK;
  input LOAD;
  output ENB;
  wire p1, q1, r1, p0, q0, pe;
  gs_platch_nor2_x1 u_p1 (.A(q0), .B(LOAD), .CLK(CLK), .Q(p1));
  gs_nlatch_nand2_x1 u_q1 (.A(p1), .B(p1), .CLK(CLK), .Q(q1));
  gs_nlatch_nand2_x1 u_r1 (.A(q1), .B(q1), .CLK(CLK), .Q(r1));
  gs_platch_nor2_x1 u_p0 (.A(r1), .B(LOAD), .CLK(CLK), .Q(p0));
  gs_nlatch_nand2_x1 u_q0 (.A(p0), .B(p0), .CLK(CLK), .Q(q0));
  gs_platch_nor2_x1 u_pe (.A(q1), .B(q0), .CLK(CLK), .Q(pe));
  gs_nlatch_nand2_x1 u_en (.A(pe), .B(pe), .CLK(CLK), .Q(ENB));
endmodule

// instance of a gs_* cell that has no netlist
module read_missing_cell (CLK, A, Q);
  input CLK, A;
  output Q;
  wire a_n;

  gs_t_nonesuch inv (.A(A), .Y(a_n));
  gs_t_nlatch hold (.A(a_n), .CLK(CLK), .Y(Q));
endmodule

// divider enable count
// Counts the cycles in which ENB is low at the end of the clock-low phase, over 32 cycles
// after LOAD, for the module named by the macro DIVIDER (ports CLK, LOAD, ENB).
`timescale 1ns/1ps
`default_nettype none
module divider_tb;
  reg CLK = 1'b0;
  reg LOAD = 1'b1;
  wire ENB;
  `DIVIDER dut (.CLK(CLK), .LOAD(LOAD), .ENB(ENB));
  always #5 CLK = ~CLK;
  integer k, low, unknown;
  initial begin
    repeat (6) @(negedge CLK);
    LOAD = 1'b0;
    low = 0;
    unknown = 0;
    for (k = 0; k < 32; k = k + 1) begin
      @(negedge CLK);
      #4;
      if (ENB === 1'b0) low = low + 1;
      if (ENB !== 1'b0 && ENB !== 1'b1) unknown = unknown + 1;
    end
    $display("ENB low in %0d of 32 cycles, unknown in %0d", low, unknown);
    $finish;
  end
endmodule

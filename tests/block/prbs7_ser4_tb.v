// prbs7_ser4 behavioural testbench
`timescale 1ns/1ps
`default_nettype none
module prbs7_ser4_tb;
  reg CLK = 1'b0;
  reg LOAD = 1'b0;
  reg INJ = 1'b0;
  wire ERR, SER;
  prbs7_ser4 dut (.CLK(CLK), .LOAD(LOAD), .INJ(INJ), .TIE_HI(1'b1), .TIE_LO(1'b0),
                  .ERR(ERR), .SER(SER));
  always #5 CLK = ~CLK;

  // PRBS7 from the seed that LOAD writes: expected[0..6] = 1, expected[j] = expected[j-6] ^ expected[j-7]
  localparam integer LENGTH = 7 + 127 * 4;
  reg expected [0:LENGTH-1];
  integer j;
  initial begin
    for (j = 0; j < 7; j = j + 1) expected[j] = 1'b1;
    for (j = 7; j < LENGTH; j = j + 1) expected[j] = expected[j-6] ^ expected[j-7];
  end

  integer failures = 0;
  task fail(input [8*80-1:0] what);
    begin
      failures = failures + 1;
      if (failures <= 20) $display("FAIL at %0t ns: %0s", $time, what);
    end
  endtask

  // Inputs change at falling edges; a sample is taken 1 ns before each rising edge.
  integer sample = 0;
  task cycle;
    begin
      @(negedge CLK);
      #4;
      sample = sample + 1;
    end
  endtask

  task load(input integer cycles);
    integer k;
    begin
      @(negedge CLK) LOAD = 1'b1;
      for (k = 0; k < cycles; k = k + 1) @(negedge CLK);
      LOAD = 1'b0;
    end
  endtask

  // Check that SER starts PRBS7 at its first sent bit, expected[3] (the oldest bit of the
  // seed's word), within SEARCH samples after LOAD, and follows it for BITS bits. ERR must
  // be low from the second sample on, because LOAD is registered once inside the block.
  reg seen [0:1023];
  integer latency, start_sample;
  task follow(input integer bits, input integer search);
    integer k, o, wrong, err_high, first;
    begin
      err_high = 0;
      first = sample + 1;
      for (k = 0; k < search + bits; k = k + 1) begin
        cycle;
        seen[k] = SER;
        if (k >= 1 && ERR !== 1'b0) err_high = err_high + 1;
      end
      if (err_high) fail("ERR is not low after LOAD");
      latency = -1;
      for (o = 0; o < search && latency < 0; o = o + 1) begin
        wrong = 0;
        for (k = 0; k < bits && !wrong; k = k + 1) begin
          if (seen[o + k] !== expected[3 + k]) wrong = 1;
        end
        if (!wrong) latency = o;
      end
      if (latency < 0) fail("SER does not carry PRBS7 from the seed");
      start_sample = first + latency;
    end
  endtask

  // Pulse INJ in a locked run so that it inverts bit PLACE of a serial word (0 = sent
  // first), find the inverted SER bit, and count the samples from it to ERR's rise.
  task inject(input integer place, output integer lane, output integer delay);
    integer k, flipped, rose, wait_cycles;
    begin
      load(1);
      follow(254, 40);
      wait_cycles = (place - (sample - start_sample) % 4 + 4) % 4;
      for (k = 0; k < wait_cycles; k = k + 1) cycle;
      @(negedge CLK) INJ = 1'b1;
      #4 sample = sample + 1;
      @(negedge CLK) INJ = 1'b0;
      #4 sample = sample + 1;
      flipped = -1;
      rose = -1;
      for (k = 0; k < 40; k = k + 1) begin
        cycle;
        if (flipped < 0 && SER !== expected[3 + sample - start_sample]) flipped = sample;
        if (rose < 0 && ERR === 1'b1) rose = sample;
      end
      lane = -1;
      delay = -1;
      if (flipped < 0) fail("INJ inverted no bit of SER");
      else if (rose < 0) fail("ERR did not rise after INJ");
      else begin
        lane = (flipped - start_sample) % 4;
        delay = rose - flipped;
      end
    end
  endtask

  integer n, k, lane, delay, shortest, longest;
  reg [3:0] lanes;
  reg [31:0] delays;
  initial begin
    // power up under a long LOAD
    @(negedge CLK) LOAD = 1'b1;
    for (k = 0; k < 12; k = k + 1) @(negedge CLK);
    LOAD = 1'b0;
    follow(254, 40);
    $display("after the first LOAD, SER carries PRBS7 from the seed %0d cycles after LOAD falls", latency);

    // LOAD of each length while the block runs locked
    for (n = 1; n <= 6; n = n + 1) begin
      for (k = 0; k < n + 3; k = k + 1) cycle;
      load(n);
      follow(254, 40);
      $display("LOAD of %0d cycles while running: SER restarts PRBS7 from the seed after %0d cycles", n, latency);
    end

    // One inverted bit in each place of the word. The checker compares a whole received
    // word at once, so the four delays to ERR must be four consecutive counts; a checker
    // bit that never fires lets its place be caught a word later, through the history.
    lanes = 4'b0000;
    delays = 32'b0;
    shortest = 1000;
    longest = -1;
    for (n = 0; n < 4; n = n + 1) begin
      inject(n, lane, delay);
      $display("INJ pulse %0d: bit %0d of its serial word inverted, ERR %0d cycles after it", n, lane, delay);
      if (lane >= 0) lanes[lane] = 1'b1;
      if (delay >= 0 && delay < 32) delays[delay] = 1'b1;
      if (delay >= 0 && delay < shortest) shortest = delay;
      if (delay > longest) longest = delay;
    end
    if (lanes != 4'b1111) fail("INJ did not reach every place of the word");
    if (longest - shortest != 3 || delays != (32'b1111 << shortest))
      fail("ERR does not follow every place of the word within one word");

    // ERR is sticky
    for (k = 0; k < 200; k = k + 1) begin
      cycle;
      if (ERR !== 1'b1) begin
        fail("ERR did not stay high after INJ");
        k = 200;
      end
    end

    // LOAD clears it
    load(1);
    cycle;
    cycle;
    if (ERR !== 1'b0) fail("LOAD did not clear ERR");
    for (k = 0; k < 160; k = k + 1) begin
      cycle;
      if (ERR !== 1'b0) begin
        fail("ERR rose after the clearing LOAD");
        k = 160;
      end
    end

    if (failures == 0) begin
      $display("PASS");
      $finish;
    end
    $fatal(1, "%0d failures", failures);
  end
endmodule

// Test-mode logic outputs out of reset
`timescale 1ns/1ps

module reset_tb;

  localparam int RESET_CLOCKS = 8;
  localparam int IDLE_CLOCKS  = 48;
  localparam int SEED         = 20251;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic        measure;
  logic        bs;
  logic [12:0] window_lo;
  logic [12:0] window_hi;
  logic        test;
  logic        busy;
  logic        done;
  logic        pass;
  logic [12:0] count;

  int unknown_outputs = 0;
  int seed = SEED;

  always #15.625 clk = ~clk;

  testmode dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .measure   (measure),
    .bs        (bs),
    .window_lo (window_lo),
    .window_hi (window_hi),
    .test      (test),
    .busy      (busy),
    .done      (done),
    .pass      (pass),
    .count     (count)
  );

  // Count the outputs that are x or z now
  task automatic sample(input string when);
    int unknown;

    unknown = 0;
    if ($isunknown(test)) unknown++;
    if ($isunknown(busy)) unknown++;
    if ($isunknown(done)) unknown++;
    if ($isunknown(pass)) unknown++;
    if ($isunknown(count)) unknown++;
    if (unknown > 0)
      $display("FAIL  %s: test %b busy %b done %b pass %b count %b", when, test, busy, done, pass, count);
    unknown_outputs += unknown;
  endtask

  // Drive every input but the reset with x or random values
  task automatic scramble(input bit use_x);
    if (use_x) begin
      start = 1'bx;
      measure = 1'bx;
      bs = 1'bx;
      window_lo = 'x;
      window_hi = 'x;
    end else begin
      start = 1'($random(seed));
      measure = 1'($random(seed));
      bs = 1'($random(seed));
      window_lo = 13'($random(seed));
      window_hi = 13'($random(seed));
    end
  endtask

  // Hold reset for some clocks while the inputs toggle
  task automatic hold_reset(input string name, input int parity);
    for (int i = 0; i < RESET_CLOCKS; i++) begin
      @(negedge clk);
      scramble(i % 2 == parity);
      sample($sformatf("%s clock %0d", name, i));
    end
  endtask

  // Release reset with start low and watch the idle outputs
  task automatic release_reset(input string name, input logic [12:0] low, input logic [12:0] high);
    @(negedge clk);
    start = 1'b0;
    window_lo = low;
    window_hi = high;
    rst_n = 1'b1;
    for (int i = 0; i < IDLE_CLOCKS; i++) begin
      bs = 1'($random(seed));
      @(negedge clk);
      sample($sformatf("clock %0d after the %s", i, name));
    end
    $display("reset_tb: %0d clocks idle after the %s", IDLE_CLOCKS, name);
  endtask

  initial begin
    $display("reset_tb: %0d clocks in reset, %0d clocks after", RESET_CLOCKS, IDLE_CLOCKS);

    // Assert reset from power-up with unknown inputs
    rst_n = 1'bx;
    scramble(1);
    #5;
    rst_n = 1'b0;
    #1;
    sample("power-up reset");
    hold_reset("reset", 0);
    release_reset("first reset", 13'd100, 13'd200);

    // Start a test run, then reset part way through the settling
    measure = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (10) begin
      bs = 1'($random(seed));
      @(negedge clk);
    end
    #3;
    rst_n = 1'b0;
    scramble(1);
    #1;
    sample("reset during a run");
    hold_reset("second reset", 1);
    release_reset("second reset", 13'd0, 13'd4096);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

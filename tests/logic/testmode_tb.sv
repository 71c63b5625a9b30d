// Test-mode logic on the modulator model
`timescale 1ns/1ps

module testmode_tb;

  localparam int  SETTLE_CLOCKS = 64;
  localparam int  COUNT_CLOCKS  = 4096;
  localparam int  RUN_CLOCKS    = SETTLE_CLOCKS + COUNT_CLOCKS;
  localparam int  EDGE_TRIES    = 8;
  localparam real MEASURE_VOLTS = 0.5;

  // Bound the difference between +0.5 V and -0.5 V loosely around its ideal 2048.
  // A shorted input reads near 0, and the limits need only tell the two apart.
  localparam int  DIFFERENCE_LO = 1024;
  localparam int  DIFFERENCE_HI = 3072;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic [12:0] window_lo = '0;
  logic [12:0] window_hi = '0;
  logic        bs;
  logic        test;
  logic        busy;
  logic        done;
  logic        pass;
  logic [12:0] total;

  int failures = 0;
  int checks = 0;
  int predicted = 0;
  int seen [0:COUNT_CLOCKS];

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
    .count     (total)
  );

  macsig_model model (
    .clk  (clk),
    .test (test),
    .bs   (bs)
  );

  // Stop a hung run without a result line
  initial begin
    #50ms;
    $display("testmode_tb: time-out");
    $fatal(1);
  end

  // Record one check
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s  %s", ok ? "PASS" : "FAIL", what);
  endtask

  // Predict the most frequent count, the latest on a tie
  task automatic remember(input int count);
    seen[count]++;
    if (seen[count] >= seen[predicted]) predicted = count;
  endtask

  // Keep a window edge inside the count range
  function automatic logic [12:0] clamp(input int value);
    if (value < 0) return 13'd0;
    if (value > COUNT_CLOCKS) return 13'(COUNT_CLOCKS);
    return 13'(value);
  endfunction

  // Run one test or measurement from a start pulse to done
  // Inputs change on falling edges, so the value of bs seen here is the one the DUT
  // samples on the next rising edge. restart_at > 0 pulses start again that many
  // clocks after the first start, with measure at restart_mode. With flip set, measure
  // is inverted for the rest of the run from the clock after each start.
  task automatic run(input int lo, input int hi, input bit mode, input int restart_at,
                     input bit restart_mode, input bit flip,
                     output int count, output logic result, output bit sequence_ok);
    int clocks;
    bit restarted;
    bit running_mode;

    window_lo = clamp(lo);
    window_hi = clamp(hi);
    measure = mode;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (flip) measure = !mode;
    running_mode = mode;
    count = 0;
    clocks = 0;
    restarted = 0;
    sequence_ok = 1;

    while (clocks < RUN_CLOCKS) begin
      if (busy !== 1'b1 || test !== !running_mode || done !== 1'b0 || pass !== 1'b0) begin
        if (sequence_ok)
          $display("      at clock %0d of a %s run: busy %b test %b done %b pass %b", clocks,
                   running_mode ? "measure" : "test", busy, test, done, pass);
        sequence_ok = 0;
      end

      // Start again part way through
      if (restart_at > 0 && !restarted && clocks == restart_at) begin
        restarted = 1;
        measure = restart_mode;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (flip) measure = !restart_mode;
        running_mode = restart_mode;
        count = 0;
        clocks = 0;
      end else begin
        if (clocks >= SETTLE_CLOCKS) begin
          if ($isunknown(bs)) begin
            if (sequence_ok) $display("      at clock %0d: bs %b", clocks, bs);
            sequence_ok = 0;
          end
          if (bs === 1'b1) count++;
        end
        @(negedge clk);
        clocks++;
      end
    end

    if (busy !== 1'b0 || test !== 1'b0 || done !== 1'b1) begin
      $display("      at the end: busy %b test %b done %b", busy, test, done);
      sequence_ok = 0;
    end
    if (total !== 13'(count)) begin
      $display("      at the end: count %0d, %0d ones of bs", total, count);
      sequence_ok = 0;
    end
    result = pass;
  endtask

  // Check one window against its intended result
  task automatic window_check(input string what, input int lo, input int hi, input bit intended);
    int count;
    logic result;
    bit sequence_ok;
    bit expected;

    run(lo, hi, 0, 0, 0, 0, count, result, sequence_ok);
    expected = (lo <= count) && (count <= hi);
    remember(count);
    check(sequence_ok, $sformatf("%s: sequence", what));
    check(expected == intended && result === expected,
          $sformatf("%s: count %0d, window %0d..%0d, pass %b, expected %b",
                    what, count, lo, hi, result, intended));
  endtask

  // Hit a window edge exactly, repeating the run while the count moves
  // offset_lo and offset_hi place the window relative to the predicted count.
  task automatic edge_check(input string what, input int offset_lo, input int offset_hi,
                            input bit lo_relative, input bit hi_relative, input bit intended);
    int count;
    logic result;
    bit sequence_ok;
    int target;
    int lo;
    int hi;

    for (int attempt = 1; attempt <= EDGE_TRIES; attempt++) begin
      target = predicted;
      lo = lo_relative ? target + offset_lo : 0;
      hi = hi_relative ? target + offset_hi : COUNT_CLOCKS;
      run(lo, hi, 0, 0, 0, 0, count, result, sequence_ok);
      remember(count);
      if (!sequence_ok) begin
        check(0, $sformatf("%s: sequence", what));
        return;
      end
      if (count == target) begin
        check(result === intended,
              $sformatf("%s: count %0d, window %0d..%0d, pass %b, expected %b",
                        what, count, lo, hi, result, intended));
        return;
      end
      $display("      %s: count %0d missed the window edge, again", what, count);
    end
    check(0, $sformatf("%s: count never came back in %0d runs", what, EDGE_TRIES));
  endtask

  initial begin
    int count;
    logic result;
    bit sequence_ok;
    bit hold_ok;
    int positive;
    int negative;

    $display("testmode_tb: settle %0d clocks, count %0d clocks", SETTLE_CLOCKS, COUNT_CLOCKS);

    // Release reset
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check(busy === 1'b0 && test === 1'b0 && done === 1'b0 && pass === 1'b0, "idle after reset");

    // Pass the full window
    window_check("full window", 0, COUNT_CLOCKS, 1'b1);

    // Try windows around, below and above the count
    window_check("window around the count", predicted - 40, predicted + 40, 1'b1);
    window_check("window below the count", 0, predicted - 40, 1'b0);
    window_check("window above the count", predicted + 40, COUNT_CLOCKS, 1'b0);

    // Hit each window edge
    edge_check("low edge at the count", 0, 0, 1'b1, 1'b0, 1'b1);
    edge_check("low edge one above the count", 1, 0, 1'b1, 1'b0, 1'b0);
    edge_check("high edge at the count", 0, 0, 1'b0, 1'b1, 1'b1);
    edge_check("high edge one below the count", 0, -1, 1'b0, 1'b1, 1'b0);

    // Hold done and pass after a passing run
    run(0, COUNT_CLOCKS, 0, 0, 0, 0, count, result, sequence_ok);
    check(sequence_ok && result === 1'b1, $sformatf("run before restart: count %0d, pass %b", count, result));
    hold_ok = 1;
    repeat (100) begin
      @(negedge clk);
      if (done !== 1'b1 || pass !== 1'b1 || busy !== 1'b0 || test !== 1'b0 || total !== 13'(count))
        hold_ok = 0;
    end
    check(hold_ok, "done, pass and count hold for 100 clocks");

    // Restart after done with a failing window
    window_lo = 13'(COUNT_CLOCKS);
    window_hi = 13'(COUNT_CLOCKS);
    start = 1'b1;
    @(negedge clk);
    check(done === 1'b0 && pass === 1'b0 && busy === 1'b1 && test === 1'b1,
          "start after done clears done and pass");
    start = 1'b0;
    repeat (RUN_CLOCKS) @(negedge clk);
    check(done === 1'b1 && busy === 1'b0 && pass === 1'b0, "restarted run fails a window above the count");

    // Start again during the count
    run(predicted - 40, predicted + 40, 0, SETTLE_CLOCKS + 1500, 0, 0, count, result, sequence_ok);
    check(sequence_ok, "start during the count: sequence of the second run");
    check(result === 1'b1, $sformatf("start during the count: count %0d, pass %b", count, result));

    // Start again during the settling
    run(predicted - 40, predicted + 40, 0, SETTLE_CLOCKS / 2, 0, 0, count, result, sequence_ok);
    check(sequence_ok, "start during the settling: sequence of the second run");
    check(result === 1'b1, $sformatf("start during the settling: count %0d, pass %b", count, result));

    // Measure +0.5 V with a full window, which must not pass
    model.in_dc = MEASURE_VOLTS;
    run(0, COUNT_CLOCKS, 1, 0, 0, 0, count, result, sequence_ok);
    positive = count;
    check(sequence_ok, "measure at +0.5 V: test low and count exact");
    check(result === 1'b0, $sformatf("measure at +0.5 V: count %0d, pass %b", count, result));

    // Hold the result while measure toggles
    hold_ok = 1;
    repeat (100) begin
      measure = !measure;
      @(negedge clk);
      if (done !== 1'b1 || pass !== 1'b0 || busy !== 1'b0 || test !== 1'b0 || total !== 13'(positive))
        hold_ok = 0;
    end
    check(hold_ok, "done and count hold for 100 clocks after a measure run");

    // Measure -0.5 V and take the difference
    model.in_dc = -MEASURE_VOLTS;
    run(0, COUNT_CLOCKS, 1, 0, 0, 0, count, result, sequence_ok);
    negative = count;
    check(sequence_ok, "measure at -0.5 V: test low and count exact");
    check(result === 1'b0, $sformatf("measure at -0.5 V: count %0d, pass %b", count, result));
    check(positive - negative >= DIFFERENCE_LO && positive - negative <= DIFFERENCE_HI,
          $sformatf("measure difference %0d, expected %0d..%0d", positive - negative, DIFFERENCE_LO, DIFFERENCE_HI));

    // Short the driven input in test mode
    model.in_dc = MEASURE_VOLTS;
    window_check("test run at +0.5 V", predicted - 40, predicted + 40, 1'b1);

    // Raise measure during a test run
    run(predicted - 40, predicted + 40, 0, 0, 0, 1, count, result, sequence_ok);
    check(sequence_ok, "measure high during a test run: test stays high");
    check(result === 1'b1, $sformatf("measure high during a test run: count %0d, pass %b", count, result));

    // Drop measure during a measure run
    run(0, COUNT_CLOCKS, 1, 0, 0, 1, count, result, sequence_ok);
    check(sequence_ok, "measure low during a measure run: test stays low");
    check(result === 1'b0 && count >= positive - 40 && count <= positive + 40,
          $sformatf("measure low during a measure run: count %0d, pass %b", count, result));

    // Start a measure run again during the count
    run(0, COUNT_CLOCKS, 1, SETTLE_CLOCKS + 1500, 1, 0, count, result, sequence_ok);
    check(sequence_ok, "measure start during a measure count: sequence of the second run");
    check(result === 1'b0 && count >= positive - 40 && count <= positive + 40,
          $sformatf("measure start during a measure count: count %0d, pass %b", count, result));

    // Restart a measure run as a test run
    run(predicted - 40, predicted + 40, 1, SETTLE_CLOCKS / 2, 0, 0, count, result, sequence_ok);
    check(sequence_ok, "test start during a measure run: test rises at the start");
    check(result === 1'b1, $sformatf("test start during a measure run: count %0d, pass %b", count, result));

    // Restart a test run as a measure run
    run(0, COUNT_CLOCKS, 0, SETTLE_CLOCKS + 1500, 1, 0, count, result, sequence_ok);
    check(sequence_ok, "measure start during a test run: test falls at the start");
    check(result === 1'b0 && count >= positive - 40 && count <= positive + 40,
          $sformatf("measure start during a test run: count %0d, pass %b", count, result));

    $display("testmode_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

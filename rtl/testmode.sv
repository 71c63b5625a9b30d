// Test-mode ones counter

module testmode #(
  // The modulator settles within about 2 us (64 clocks at 32 MHz)
  parameter int SETTLE_CLOCKS = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        measure,
  input  logic        bs,
  input  logic [12:0] window_lo,
  input  logic [12:0] window_hi,
  output logic        test,
  output logic        busy,
  output logic        done,
  output logic        pass,
  output logic [12:0] count
);

  localparam int COUNT_CLOCKS = 4096;

  logic        counting;
  logic [11:0] timer;
  logic [12:0] ones;
  logic [12:0] ones_next;

  assign ones_next = ones + 13'(bs);
  assign count     = ones;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      counting <= 1'b0;
      timer    <= '0;
      ones     <= '0;
      test     <= 1'b0;
      done     <= 1'b0;
      pass     <= 1'b0;
    end else if (start) begin
      // Start or restart the settling
      // A start while busy drops the run in progress, so the tester can retry at any time.
      // Test is registered and set here from measure, because a gate of busy and the
      // mode could glitch high at the start of a measure run and short the input.
      busy     <= 1'b1;
      counting <= 1'b0;
      timer    <= 12'(SETTLE_CLOCKS - 1);
      ones     <= '0;
      test     <= !measure;
      done     <= 1'b0;
      pass     <= 1'b0;
    end else if (busy && !counting) begin
      // Wait for the modulator to settle
      if (timer == '0) begin
        counting <= 1'b1;
        timer    <= 12'(COUNT_CLOCKS - 1);
      end else begin
        timer <= timer - 1'b1;
      end
    end else if (busy) begin
      // Count ones and judge the window on the last clock
      // The window is read only here, so it must be steady by the last count clock.
      // A measure run does not pass, because its input is not shorted.
      ones <= ones_next;
      if (timer == '0) begin
        busy     <= 1'b0;
        counting <= 1'b0;
        test     <= 1'b0;
        done     <= 1'b1;
        pass     <= test && (window_lo <= ones_next) && (ones_next <= window_hi);
      end else begin
        timer <= timer - 1'b1;
      end
    end
  end

endmodule

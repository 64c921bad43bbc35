`timescale 1ns / 1ps

module tb_adaptation;

  // A shift too small to bring one polarity inside the codes leaves the
  // levels of its outer histories on the end boundary.
  parameter real SHIFT_UP = 105.0;    // mV
  parameter real SHIFT_DOWN = -135.0;

  localparam int    DELAY = 4;        // words from codes to their expected bits
  localparam int    PHASE_WORDS = 512;
  localparam real   MAIN = 120.0;
  localparam real   POST = 30.0;
  localparam real   LSB = 15.0;

  `include "word_clock.svh"

  logic         start = 1'b0;
  logic         adapt_one = 1'b0;
  logic         adapt_zero = 1'b0;
  logic         fine = 1'b0;
  logic [47:0]  codes = '0;
  logic [15:0]  expected = '0;
  logic [3:0]   expected_history = '0;
  logic [7:0]   ramp_range = 8'b10_01_10_01;
  logic [447:0] shift_table;
  logic [79:0]  thresholds;

  int passed = 0;
  int failed = 0;
  int seed = 17;

  threshold_adaptation #(.CODE_DELAY(DELAY)) dut (.*);

  // SHIFT TABLE
  // Ranges 1 and 2 hold the shifts in unshifted quarter codes. Ranges 0
  // and 3 hold nonsense, so a wrong row would show.
  function automatic int boundary_quarters(input real shift_mv, input int k);
    return 4 * k + 2 + int'($rtoi(4.0 * shift_mv / LSB + (shift_mv >= 0 ? 0.5 : -0.5)));
  endfunction

  initial begin
    for (int r = 0; r < 4; r++)
      for (int k = 0; k < 7; k++) begin
        shift_table[8*(14*r + k) +: 8]     = (r == 1 || r == 2) ? 8'(boundary_quarters(SHIFT_UP, k)) : 8'd100;
        shift_table[8*(14*r + 7 + k) +: 8] = (r == 1 || r == 2) ? 8'(boundary_quarters(SHIFT_DOWN, k)) : -8'd100;
      end
  end

  // FRONT END
  // A bit's level is its main cursor and the post-cursor of the bit before,
  // plus noise of about 9 mV rms, converted by an even curve whose
  // boundaries sit at -45 + 15k mV and move by the active shift.
  function automatic logic [2:0] convert(input real level_mv);
    real shift;
    int  code;
    shift = adapt_one ? SHIFT_UP : (adapt_zero ? SHIFT_DOWN : 0.0);
    code = 0;
    for (int k = 0; k < 7; k++)
      if (-45.0 + LSB * k + shift < level_mv)
        code++;
    return 3'(code);
  endfunction

  function automatic real noise();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 3; i++)
      sum += real'($urandom(seed) % 1000) / 1000.0 - 0.5;
    return 18.0 * sum;
  endfunction

  logic [14:0] line = 15'h1a7f;
  logic        last_bit = 1'b0;
  logic [15:0] sent [$];
  logic [3:0]  history_before;

  always @(negedge clk) begin
    logic [15:0] word;
    for (int j = 0; j < 16; j++) begin
      word[j] = line[14] ^ line[13];
      line = {line[13:0], word[j]};
      codes[3*j +: 3] = convert((word[j] ? MAIN : -MAIN) + (last_bit ? POST : -POST) + noise());
      last_bit = word[j];
    end
    sent.push_back(word);
    if (sent.size() > DELAY) begin
      history_before = expected[15:12];
      expected = sent.pop_front();
      expected_history = history_before;
    end
  end

  // CHECKS
  // Levels start on the shifted sign boundaries. The ideal threshold of a
  // history is the newest decision's post-cursor, 8 quarter codes either
  // side of 14.
  initial begin
    release_reset(3);
    repeat (DELAY + 2) @(posedge clk);

    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    #1 check_all((boundary_quarters(SHIFT_UP, 3) + boundary_quarters(SHIFT_DOWN, 3) + 1) / 2, 0, "after start");

    adapt_one = 1'b1;
    repeat (DELAY + 2) @(negedge clk);
    for (int w = 0; w < PHASE_WORDS; w++) begin
      fine = w >= PHASE_WORDS / 2;
      @(negedge clk);
    end
    adapt_one = 1'b0;
    fine = 1'b0;
    adapt_zero = 1'b1;
    repeat (DELAY + 2) @(negedge clk);
    for (int w = 0; w < PHASE_WORDS; w++) begin
      fine = w >= PHASE_WORDS / 2;
      @(negedge clk);
    end
    adapt_zero = 1'b0;
    fine = 1'b0;
    @(negedge clk);
    for (int h = 0; h < 16; h++)
      check_one(h, h >= 8 ? 22 : 6, 2, "after adaptation");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  task automatic check_one(input int h, input int want, input int tolerance, input string when);
    int value;
    value = int'(thresholds[5*h +: 5]);
    if (value >= want - tolerance && value <= want + tolerance)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: threshold %0d is %0d, expected %0d", when, h, value, want);
    end
  endtask

  task automatic check_all(input int want, input int tolerance, input string when);
    for (int h = 0; h < 16; h++)
      check_one(h, want, tolerance, when);
  endtask

endmodule

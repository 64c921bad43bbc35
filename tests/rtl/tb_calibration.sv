`timescale 1ns / 1ps

module tb_calibration;

  // Sign boundary of range r at trim 16 is 45 - 30 r mV.
  localparam real TRIM_STEP = 3.0;
  localparam int  LATENCY = 3;       // words from a setting to codes made with it
  localparam int  CASES = 40;

  `include "word_clock.svh"
  `include "checks.svh"

  logic        start = 1'b0;
  logic [47:0] codes = '0;
  logic        busy, done;
  logic [19:0] trim;
  logic [7:0]  ramp_range;
  logic [3:0]  lanes_failed;

  int  seed = 9;
  real offset [4];

  function automatic real range_zero(input int range_code);
    return 45.0 - 30.0 * range_code;
  endfunction

  offset_calibration dut (.*, .failed (lanes_failed));

  // HELD INPUT
  // With cal_en, a code of 4 or more means the sign boundary lies below
  // the sub-lane's own offset.
  function automatic bit reads_one(input int k, input int range_code, input int trim_code);
    return range_zero(range_code) - TRIM_STEP * (trim_code - 16) < offset[k];
  endfunction

  logic [19:0] trim_seen [LATENCY];
  logic [7:0]  range_seen [LATENCY];

  always @(posedge clk) begin
    for (int d = LATENCY - 1; d > 0; d--) begin
      trim_seen[d]  <= trim_seen[d - 1];
      range_seen[d] <= range_seen[d - 1];
    end
    trim_seen[0]  <= trim;
    range_seen[0] <= ramp_range;
  end

  always @(negedge clk) begin
    for (int j = 0; j < 16; j++) begin
      int k;
      k = j % 4;
      codes[3*j +: 3] <= reads_one(k, int'(range_seen[LATENCY - 1][2*k +: 2]),
                                   int'(trim_seen[LATENCY - 1][5*k +: 5])) ? 3'd4 + 3'($urandom(seed) % 4)
                                                                            : 3'($urandom(seed) % 4);
    end
  end

  // REFERENCE SEARCH
  task automatic reference(input int k, output int range_found, output int trim_found, output bit fail);
    int  best_distance;
    bit  one;
    range_found = 0;
    trim_found = 16;
    fail = 1'b1;
    best_distance = 99;
    for (int r = 0; r < 4; r++) begin
      int t;
      t = 0;
      for (int b = 4; b >= 0; b--) begin
        t += 1 << b;
        one = reads_one(k, r, t);
        if (one)
          t -= 1 << b;
      end
      if (!((t == 0 && one) || (t == 31 && !one))) begin
        int distance;
        distance = (t >= 16) ? t - 16 : 16 - t;
        if (distance < best_distance) begin
          best_distance = distance;
          range_found = r;
          trim_found = t;
          fail = 1'b0;
        end
      end
    end
  endtask

  initial begin
    int words;
    int range_found, trim_found;
    bit fail;

    void'($urandom(seed));
    for (int d = 0; d < LATENCY; d++) begin
      trim_seen[d]  = '0;
      range_seen[d] = '0;
    end
    release_reset(2);

    for (int n = 0; n < CASES; n++) begin
      // Offsets across every range's reach, beyond the ends in some cases,
      // and half-way between trim codes.
      for (int k = 0; k < 4; k++) begin
        if (n % 8 == 7)
          offset[k] = (k % 2 == 0) ? 120.0 + k : -110.0 - k;
        else
          offset[k] = real'(int'($urandom(seed) % 61) - 30) * TRIM_STEP + 1.5;
      end

      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      words = 0;
      while (!done && words < 1000) begin
        @(posedge clk);
        #1 words++;
      end
      check(done === 1'b1, $sformatf("case %0d done after %0d words", n, words));

      for (int k = 0; k < 4; k++) begin
        reference(k, range_found, trim_found, fail);
        check(lanes_failed[k] === fail, $sformatf("case %0d sub-lane %0d offset %0.1f: failed %b, expected %b",
                                                  n, k, offset[k], lanes_failed[k], fail));
        check(int'(ramp_range[2*k +: 2]) == range_found && int'(trim[5*k +: 5]) == trim_found,
              $sformatf("case %0d sub-lane %0d offset %0.1f: range %0d trim %0d, expected %0d %0d",
                        n, k, offset[k], ramp_range[2*k +: 2], trim[5*k +: 5], range_found, trim_found));
        if (!fail)
          check(range_zero(range_found) - TRIM_STEP * (trim_found - 16) - offset[k] < TRIM_STEP
                && range_zero(range_found) - TRIM_STEP * (trim_found - 16) - offset[k] > -TRIM_STEP,
                $sformatf("case %0d sub-lane %0d: zero within a trim step", n, k));
      end
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module tb_dfe;

  localparam int LATENCY = 4;        // clock edges from codes to decisions
  localparam int WORDS = 4000;

  `include "word_clock.svh"

  logic [47:0] codes = '0;
  logic [79:0] thresholds = {16{5'd14}};
  logic [15:0] decisions;

  int passed = 0;
  int failed = 0;
  int seed = 7;

  dfe_unrolled dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .codes      (codes),
    .thresholds (thresholds),
    .decisions  (decisions)
  );

  // REFERENCE MODEL
  // One bit at a time, history {d[n-1], d[n-2], d[n-3], d[n-4]}.
  logic [3:0]  history = 4'd0;
  logic [15:0] expected [$];
  int          entry_seen [16];
  int          history_seen [16];

  function automatic logic [4:0] threshold_of(input logic [79:0] all, input logic [3:0] h);
    return all[5*h +: 5];
  endfunction

  task automatic reference_word(input logic [47:0] word_codes, input logic [79:0] word_thresholds);
    logic [15:0] word;
    logic        d;
    entry_seen[history]++;
    for (int j = 0; j < 16; j++) begin
      history_seen[history]++;
      d = (4 * int'(word_codes[3*j +: 3])) > int'(threshold_of(word_thresholds, history));
      word[j] = d;
      history = {d, history[3:1]};
    end
    expected.push_back(word);
  endtask

  // STIMULUS
  task automatic random_thresholds(input int style);
    for (int h = 0; h < 16; h++) begin
      case (style)
        0: thresholds[5*h +: 5] = 5'($urandom(seed) % 32);
        1: thresholds[5*h +: 5] = 5'(8 + $urandom(seed) % 16);
        2: thresholds[5*h +: 5] = h[0] ? 5'd31 : 5'd0;
        default: thresholds[5*h +: 5] = 5'(4 * h[3] + 10 + $urandom(seed) % 8);
      endcase
    end
  endtask

  task automatic random_codes;
    for (int j = 0; j < 16; j++)
      codes[3*j +: 3] = 3'($urandom(seed) % 8);
  endtask

  initial begin
    logic [15:0] want;

    void'($urandom(seed));
    release_reset(3);

    // Decisions are zero until the first word leaves the pipeline, which
    // matches the model's zero starting history.
    for (int w = 0; w < WORDS + LATENCY; w++) begin
      @(negedge clk);
      if (w < WORDS) begin
        if (w % 50 == 0)
          random_thresholds((w / 50) % 4);
        random_codes();
        reference_word(codes, thresholds);
      end
      @(posedge clk);
      #1;
      if (w >= LATENCY - 1 && expected.size() > 0 && w - (LATENCY - 1) < WORDS) begin
        want = expected.pop_front();
        if (decisions === want)
          passed++;
        else begin
          failed++;
          if (failed <= 10)
            $display("FAIL word %0d: decisions %h, model %h", w - (LATENCY - 1), decisions, want);
        end
      end
    end

    // Every history must have been the entry history of some word.
    for (int h = 0; h < 16; h++) begin
      if (entry_seen[h] > 0 && history_seen[h] > 0)
        passed++;
      else begin
        failed++;
        $display("FAIL history %b never exercised", h[3:0]);
      end
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

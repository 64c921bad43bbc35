`timescale 1ns / 1ps

module tb_prbs;

  `include "word_clock.svh"
  `include "checks.svh"

  logic [15:0] generated;
  logic [15:0] data = '0;
  logic        enable = 1'b0;
  logic        hold = 1'b0;
  logic        clear_count = 1'b0;
  logic        locked;
  logic [15:0] expected;
  logic [3:0]  expected_history;
  logic [4:0]  sync_errors;
  logic [15:0] error_count;

  int seed = 3;

  prbs_generator source (
    .clk   (clk),
    .rst_n (rst_n),
    .word  (generated)
  );

  prbs_checker dut (
    .clk              (clk),
    .rst_n            (rst_n),
    .enable           (enable),
    .data             (data),
    .hold             (hold),
    .clear_count      (clear_count),
    .locked           (locked),
    .expected         (expected),
    .expected_history (expected_history),
    .sync_errors      (sync_errors),
    .error_count      (error_count)
  );

  // REFERENCE SEQUENCE
  // A Fibonacci register whose new bit is the XOR of its taps 15 and 14,
  // one bit at a time, from the generator's reset state.
  logic [14:0] reference_state = '1;

  function automatic logic [15:0] reference_word();
    logic [15:0] word;
    for (int j = 0; j < 16; j++) begin
      word[j] = reference_state[14] ^ reference_state[13];
      reference_state = {reference_state[13:0], word[j]};
    end
    return word;
  endfunction

  // The received stream is a sequence from an arbitrary start, with bits
  // flipped on request.
  logic [14:0] line_state = 15'h1a7f;

  function automatic logic [15:0] line_word();
    logic [15:0] word;
    for (int j = 0; j < 16; j++) begin
      word[j] = line_state[14] ^ line_state[13];
      line_state = {line_state[13:0], word[j]};
    end
    return word;
  endfunction

  task automatic send(input logic [15:0] flips);
    @(negedge clk);
    data = line_word() ^ flips;
  endtask

  initial begin
    int          words_to_lock;
    int          count_before;

    void'($urandom(seed));
    release_reset(2);

    // GENERATOR
    for (int w = 0; w < 300; w++) begin
      @(negedge clk);
      check(generated === reference_word(), $sformatf("generator word %0d", w));
    end

    // STUCK STREAMS
    // A dead lane gives zeros and a stuck VTC gives ones. Neither may lock,
    // and every bit of such a word is flagged.
    enable = 1'b1;
    for (int w = 0; w < 200; w++) begin
      @(negedge clk);
      data = (w < 100) ? 16'h0000 : 16'hffff;
      #1 check(sync_errors === 5'd16, $sformatf("stuck word %h gave %0d flags", data, sync_errors));
      @(posedge clk);
      #1 check(locked === 1'b0, $sformatf("locked on stuck word %h", data));
    end

    // LOCK
    words_to_lock = 0;
    while (!locked && words_to_lock < 20) begin
      send('0);
      @(posedge clk);
      #1 words_to_lock++;
    end
    check(locked === 1'b1 && words_to_lock <= 6, $sformatf("locked after %0d clean words", words_to_lock));

    // ALIGNMENT
    // Expected bits and their history match the received words.
    for (int w = 0; w < 50; w++) begin
      send('0);
      #1;
      check(expected === data, "expected word equals the clean data");
      check(sync_errors === 5'd0 && error_count === 16'd0, "no error on clean data");
      @(posedge clk);
      #1;
      check(expected_history === data[15:12], "history is the last four expected bits");
    end

    // SINGLE ERRORS
    // One flipped bit counts once against the free-running sequence and
    // raises three self-synchronised flags over two words.
    count_before = int'(error_count);
    for (int n = 0; n < 20; n++) begin
      int position;
      int flags;
      position = int'($urandom(seed) % 16);
      send(16'(1) << position);
      #1 flags = int'(sync_errors);
      @(posedge clk);
      send('0);
      #1 flags += int'(sync_errors);
      @(posedge clk);
      repeat (2) send('0);
      check(flags == 3, $sformatf("bit %0d gave %0d flags", position, flags));
    end
    #1 check(int'(error_count) == count_before + 20, $sformatf("20 single errors counted as %0d", int'(error_count) - count_before));
    check(locked === 1'b1, "lock held through single errors");

    // HOLD
    // Unreadable words under hold keep lock and the count, and the free-run
    // stays aligned for the words after.
    hold = 1'b1;
    count_before = int'(error_count);
    repeat (30) send(16'($urandom(seed)));
    @(posedge clk);
    #1 hold = 1'b0;
    repeat (5) send('0);
    #1 check(locked === 1'b1 && int'(error_count) == count_before,
             $sformatf("hold keeps lock %b and count %0d to %0d", locked, count_before, error_count));

    // LOSS OF LOCK
    repeat (8) send(16'($urandom(seed)) | 16'h0f0f);
    #1 check(locked === 1'b0, "lock lost on unreadable words");
    repeat (8) send('0);
    #1 check(locked === 1'b1, "lock found again");

    // STUCK AFTER LOCK
    // A lane that dies after lock loses it and doesn't regain it on zeros,
    // and every word counts errors until then.
    count_before = int'(error_count);
    repeat (100) begin
      @(negedge clk);
      data = '0;
    end
    @(posedge clk);
    #1 check(locked === 1'b0, "lock held on a dead lane");
    check(int'(error_count) >= count_before + 4 * 4, $sformatf("%0d errors on a dead lane", int'(error_count) - count_before));
    repeat (8) send('0);
    #1 check(locked === 1'b1, "lock found again after a dead lane");

    // CLEAR
    @(negedge clk);
    clear_count = 1'b1;
    data = line_word();
    @(negedge clk);
    clear_count = 1'b0;
    data = line_word();
    #1 check(error_count === 16'd0, "count cleared");

    // SHIFTED STREAM
    // A received stream one bit late still locks, because the checker
    // needs no known phase.
    void'(line_word());
    line_state = {line_state[13:0], line_state[14] ^ line_state[13]};
    repeat (10) send('0);
    #1 check(locked === 1'b1 && sync_errors === 5'd0, "lock on a shifted stream");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module tb_sweep;

  localparam int LATENCY = 5;        // words from the delay output to its flags

  `include "word_clock.svh"
  `include "checks.svh"

  logic       start = 1'b0;
  logic [5:0] delay_now;
  logic [4:0] sync_errors = '0;
  logic       busy, done;
  logic [5:0] delay_target;
  logic       no_eye;
  logic [5:0] eye_start;
  logic [6:0] eye_length;
  logic [5:0] top = 6'd63;
  logic       restore = 1'b0;
  logic [5:0] restore_code = '0;

  int seed = 21;
  bit open_code [64];
  int lost_above = 64;               // the watchdog returns the code from above this one

  phase_sweep dut (.*);

  delay_stepper walk (
    .clk       (clk),
    .rst_n     (rst_n),
    .target    (delay_target),
    .load      (restore),
    .load_code (restore_code),
    .code      (delay_now),
    .code_gray ()
  );

  // EYE
  // A closed code gives one to four flags in every word, an open one none.
  logic [5:0] delay_seen [LATENCY];

  always @(posedge clk) begin
    for (int d = LATENCY - 1; d > 0; d--)
      delay_seen[d] <= delay_seen[d - 1];
    delay_seen[0] <= delay_now;
  end

  always @(negedge clk)
    sync_errors <= open_code[delay_seen[LATENCY - 1]] ? 5'd0 : 5'(1 + $urandom(seed) % 4);

  // WATCHDOG
  // A return pulse, as the clock watchdog gives once clk_word runs again,
  // the first time the code passes lost_above.
  logic [5:0] delay_last = 6'd32;

  always @(negedge clk) begin
    restore <= 1'b0;
    if (int'(delay_now) == lost_above + 1 && int'(delay_last) == lost_above) begin
      restore      <= 1'b1;
      restore_code <= 6'(lost_above);
    end
    delay_last <= delay_now;
  end

  // The code never moves by more than one step a word.
  logic [5:0] delay_before;

  always @(posedge clk) begin
    #1;
    if (rst_n)
      check(delay_now - delay_before <= 6'd1 || delay_before - delay_now <= 6'd1,
            $sformatf("delay jumped from %0d to %0d", delay_before, delay_now));
    delay_before = delay_now;
  end

  task automatic run_case(input string name, input int first_a, input int last_a, input int first_b,
                          input int last_b, input int want_start, input int want_length);
    int words;
    int want_centre;
    int ceiling;
    for (int c = 0; c < 64; c++)
      open_code[c] = (c >= first_a && c <= last_a) || (c >= first_b && c <= last_b);

    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    words = 0;
    while (!done && words < 6000) begin
      @(posedge clk);
      #1 words++;
    end
    if (want_length != 0)
      want_centre = want_start + (want_length - 1) / 2;
    else
    begin
      ceiling = (lost_above < int'(top)) ? lost_above : int'(top);
      want_centre = (ceiling < 32) ? ceiling : 32;
    end
    check(done === 1'b1 && words < 64 * 75 + 200, $sformatf("%s: done after %0d words", name, words));
    check(int'(eye_length) == want_length && (want_length == 0 || int'(eye_start) == want_start),
          $sformatf("%s: run %0d + %0d, expected %0d + %0d", name, eye_start, eye_length, want_start, want_length));
    check(int'(delay_now) == want_centre && no_eye === (want_length == 0),
          $sformatf("%s: delay %0d no_eye %b, expected %0d", name, delay_now, no_eye, want_centre));
  endtask

  initial begin
    void'($urandom(seed));
    for (int d = 0; d < LATENCY; d++)
      delay_seen[d] = 6'd32;
    delay_before = 6'd32;
    release_reset(2);

    run_case("one run",              10, 40, 99, 0, 10, 31);
    run_case("even run",             20, 29, 99, 0, 20, 10);
    run_case("run astride the top",  0, 12, 30, 63, 30, 34);
    run_case("cut run at the top",   5, 30, 45, 63, 5,  26);
    run_case("equal runs",           2, 11, 40, 49, 2,  10);
    run_case("last code alone",      63, 63, 99, 0, 63, 1);
    run_case("every code open",      0, 63, 99, 0, 0,  64);
    run_case("no open code",         99, 0, 99, 0, 0,  0);

    // Highest code from the register, then from the watchdog.
    top = 6'd40;
    run_case("run cut by the top",   30, 63, 99, 0, 30, 11);
    top = 6'd20;
    run_case("no open code below the top", 30, 63, 99, 0, 0, 0);
    top = 6'd63;
    lost_above = 40;
    run_case("run cut by a lost clock", 30, 63, 99, 0, 30, 11);
    lost_above = 20;
    run_case("no open code below a lost clock", 30, 63, 99, 0, 0, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

// Watchdog of clk_word on the reference clock, which returns the delay code to its last good value.
module clock_watchdog (
  input  logic       clk_reference,
  input  logic       rst_reference_n,
  input  logic       clk_word,
  input  logic       rst_word_n,
  input  logic [5:0] code_gray,        // delay code of the word domain, Gray
  output logic       override,         // reference domain drives the delay output
  output logic [5:0] override_code,
  output logic       active,           // reference domain: tripped, handover not finished
  output logic       restore,          // word domain: one word, load restore_code
  output logic [5:0] restore_code
);

  // Reference cycles without a clk_word heartbeat before the watchdog trips,
  // and heartbeats a code must see before it counts as good. A heartbeat is
  // two words, so a code is good after 16 words and a stop is caught 32
  // reference cycles after the last heartbeat.
  localparam int QUIET_CYCLES = 32;
  localparam int GOOD_BEATS   = 8;
  localparam logic [5:0] CODE_RESET = 6'd32;

  typedef enum logic [1:0] {
    WATCH,
    RETURN,
    HANDOVER,
    RELEASE
  } watch_t;

  watch_t     state;
  logic [1:0] beat_count;
  logic       restored, restored_word, acknowledge;
  logic       beat_synced, beat_last, beat_seen, acknowledge_reference;
  logic [5:0] gray_synced, code_now, code_held, good_code;
  logic [5:0] quiet;
  logic [3:0] beats;
  logic       armed, step_turn;

  // WORD DOMAIN
  // The heartbeat toggles every second word, so that at equal frequencies
  // the reference clock still sees every change.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      beat_count <= '0;
    else
      beat_count <= beat_count + 2'd1;
  end

  synchroniser restored_to_word (
    .clk   (clk_word),
    .rst_n (rst_word_n),
    .d     (restored),
    .q     (restored_word)
  );

  // override_code holds still from before restored rises until the
  // acknowledge has come back, so the word domain may read it directly.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      acknowledge <= 1'b0;
    else
      acknowledge <= restored_word;
  end

  assign restore      = restored_word && !acknowledge;
  assign restore_code = override_code;

  // REFERENCE DOMAIN
  synchroniser beat_to_reference (
    .clk   (clk_reference),
    .rst_n (rst_reference_n),
    .d     (beat_count[1]),
    .q     (beat_synced)
  );

  synchroniser #(
    .WIDTH (6),
    .RESET (CODE_RESET ^ (CODE_RESET >> 1))
  ) code_to_reference (
    .clk   (clk_reference),
    .rst_n (rst_reference_n),
    .d     (code_gray),
    .q     (gray_synced)
  );

  synchroniser acknowledge_to_reference (
    .clk   (clk_reference),
    .rst_n (rst_reference_n),
    .d     (acknowledge),
    .q     (acknowledge_reference)
  );

  always_comb
    for (int i = 0; i < 6; i++)
      code_now[i] = ^(gray_synced >> i);

  assign beat_seen = beat_synced != beat_last;

  always_ff @(posedge clk_reference or negedge rst_reference_n) begin
    if (!rst_reference_n) begin
      state         <= WATCH;
      beat_last     <= 1'b0;
      quiet         <= '0;
      beats         <= '0;
      code_held     <= CODE_RESET;
      good_code     <= CODE_RESET;
      armed         <= 1'b0;
      override      <= 1'b0;
      override_code <= CODE_RESET;
      restored      <= 1'b0;
      step_turn     <= 1'b0;
    end else begin
      beat_last <= beat_synced;

      case (state)
        // A code is good once clk_word has run GOOD_BEATS heartbeats on it.
        // The watchdog arms on the first good code, so a clk_word that has
        // not started yet after reset never trips it.
        WATCH: begin
          if (beat_seen)
            quiet <= '0;
          else if (quiet != 6'(QUIET_CYCLES))
            quiet <= quiet + 6'd1;

          if (code_now != code_held) begin
            code_held <= code_now;
            beats     <= '0;
          end else if (beat_seen && beats != 4'(GOOD_BEATS)) begin
            beats <= beats + 4'd1;
            if (beats == 4'(GOOD_BEATS - 1)) begin
              good_code <= code_held;
              armed     <= 1'b1;
            end
          end

          if (armed && quiet == 6'(QUIET_CYCLES)) begin
            override      <= 1'b1;
            override_code <= code_now;
            step_turn     <= 1'b0;
            state         <= RETURN;
          end
        end

        // One step every second reference cycle, which is no faster than
        // the stepper moves the code in the word domain.
        RETURN: begin
          step_turn <= !step_turn;
          if (override_code == good_code) begin
            restored <= 1'b1;
            state    <= HANDOVER;
          end else if (step_turn) begin
            if (override_code < good_code)
              override_code <= override_code + 6'd1;
            else
              override_code <= override_code - 6'd1;
          end
        end

        // The word domain has loaded override_code into its stepper when the
        // acknowledge arrives, so the delay output keeps its value as the
        // override is released.
        HANDOVER: begin
          if (acknowledge_reference) begin
            override <= 1'b0;
            restored <= 1'b0;
            state    <= RELEASE;
          end
        end

        RELEASE: begin
          quiet <= '0;
          beats <= '0;
          if (!acknowledge_reference)
            state <= WATCH;
        end

        default: state <= WATCH;
      endcase
    end
  end

  assign active = state != WATCH;

endmodule

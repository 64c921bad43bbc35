// Sweep of the clock delay over all 64 codes and return to the centre of the widest open run.
module phase_sweep (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] delay_now,
  input  logic [5:0] top,            // highest code of the sweep
  input  logic       restore,        // the clock watchdog returned the code
  input  logic [5:0] restore_code,
  input  logic [4:0] sync_errors,    // PRBS flags of the word now at the checker
  output logic       busy,
  output logic       done,
  output logic [5:0] delay_target,
  output logic       no_eye,
  output logic [5:0] eye_start,
  output logic [6:0] eye_length
);

  // Words from a delay step to the first checked word sampled with it: one
  // to the clock, three to the word register, four through the DFE and one
  // for the checker's history.
  localparam int STEP_WAIT = 9;
  localparam int COUNT_WORDS = 64;
  localparam logic [5:0] HOME = 6'd32;

  typedef enum logic [2:0] {
    IDLE,
    WALK,
    COUNT,
    JUDGE,
    RETURN,
    ARRIVE
  } step_t;

  step_t       step;
  logic [5:0]  code;
  logic        arrived, counting, last_word;
  logic [10:0] errors;
  logic [5:0]  run_start;
  logic [6:0]  run_length;
  logic [5:0]  ceiling;

  // SETTLE AND COUNT WORDS
  assign arrived = step == WALK && delay_now == code;

  settle_window #(
    .SETTLE_WORDS (STEP_WAIT),
    .COUNT_WORDS  (COUNT_WORDS)
  ) window (
    .clk      (clk),
    .rst_n    (rst_n),
    .restart  (arrived),
    .counting (counting),
    .last     (last_word)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= IDLE;
      code         <= '0;
      errors       <= '0;
      run_start    <= '0;
      run_length   <= '0;
      delay_target <= HOME;
      no_eye       <= 1'b0;
      eye_start    <= '0;
      eye_length   <= '0;
      ceiling      <= 6'd63;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;

      case (step)
        IDLE: begin
          if (start) begin
            code         <= '0;
            delay_target <= '0;
            run_length   <= '0;
            eye_start    <= '0;
            eye_length   <= '0;
            no_eye       <= 1'b0;
            ceiling      <= top;
            step         <= WALK;
          end
        end

        // The stepper moves the output one code a word.
        WALK: begin
          errors <= '0;
          if (arrived)
            step <= COUNT;
        end

        COUNT: begin
          if (counting)
            errors <= errors + {6'd0, sync_errors};
          if (last_word)
            step <= JUDGE;
        end

        JUDGE: begin
          if (errors == '0) begin
            run_length <= run_length + 7'd1;
            if (run_length == '0)
              run_start <= code;
            if (run_length + 7'd1 > eye_length) begin
              eye_length <= run_length + 7'd1;
              eye_start  <= (run_length == '0) ? code : run_start;
            end
          end else
            run_length <= '0;

          if (code >= ceiling)
            step <= RETURN;
          else begin
            code         <= code + 6'd1;
            delay_target <= code + 6'd1;
            step         <= WALK;
          end
        end

        // Centre of the widest run, rounded down, or home when no code was
        // free of errors. Home is kept at or below the last code swept,
        // because a code above it may stop the clock.
        RETURN: begin
          if (eye_length == '0) begin
            no_eye       <= 1'b1;
            delay_target <= (ceiling < HOME) ? ceiling : HOME;
          end else
            delay_target <= eye_start + 6'((eye_length - 7'd1) >> 1);
          step <= ARRIVE;
        end

        ARRIVE: begin
          if (delay_now == delay_target) begin
            step <= IDLE;
            done <= 1'b1;
          end
        end

        default: step <= IDLE;
      endcase

      // A stopped clock ends the sweep at the code the watchdog returned
      // to. The code it stopped on is never judged, so it joins no run.
      if (restore && (step == WALK || step == COUNT || step == JUDGE)) begin
        ceiling      <= restore_code;
        delay_target <= restore_code;
        step         <= RETURN;
      end
    end
  end

  assign busy = step != IDLE;

endmodule

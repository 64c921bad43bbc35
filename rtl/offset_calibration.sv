// Range and trim search of the four sub-lanes, side by side, with cal_en held by the caller.
module offset_calibration (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [47:0] codes,          // code of word bit j at [3j +: 3], bit j from sub-lane j mod 4
  output logic        busy,
  output logic        done,           // one word, with the final settings
  output logic [19:0] trim,           // sub-lane k at [5k +: 5]
  output logic [7:0]  ramp_range,     // sub-lane k at [2k +: 2]
  output logic [3:0]  failed
);

  // Words from a range or trim change to the first word of codes converted
  // with it: one word for the output to reach the VTC and two for the banks
  // and the word register, with margin.
  localparam int STEP_WAIT = 6;
  localparam int VOTE_WORDS = 8;     // 32 codes of each sub-lane

  localparam logic [4:0] TRIM_RESET = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    SET_BIT,
    VOTE,
    DECIDE,
    RANGE_END,
    FINISH
  } step_t;

  step_t       step;
  logic [1:0]  range_now;
  logic [2:0]  bit_now;
  logic        counting, last_word;
  logic [19:0] trim_search;
  logic [23:0] ones;                 // sub-lane k at [6k +: 6]
  logic [3:0]  last_one;
  logic [3:0]  found;
  logic [19:0] best_trim;
  logic [7:0]  best_range;

  // CODES OF FOUR OR MORE
  logic [11:0] word_ones;            // sub-lane k at [3k +: 3]

  always_comb begin
    word_ones = '0;
    for (int j = 0; j < 16; j++)
      word_ones[3*(j % 4) +: 3] = word_ones[3*(j % 4) +: 3] + {2'd0, codes[3*j + 2]};
  end

  // SETTLE AND VOTE WORDS
  settle_window #(
    .SETTLE_WORDS (STEP_WAIT),
    .COUNT_WORDS  (VOTE_WORDS)
  ) window (
    .clk      (clk),
    .rst_n    (rst_n),
    .restart  (step == SET_BIT),
    .counting (counting),
    .last     (last_word)
  );

  // DISTANCE FROM TRIM 16
  function automatic logic [4:0] distance(input logic [4:0] value);
    return (value >= TRIM_RESET) ? value - TRIM_RESET : TRIM_RESET - value;
  endfunction

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      range_now   <= '0;
      bit_now     <= '0;
      trim_search <= '0;
      ones        <= '0;
      last_one    <= '0;
      found       <= '0;
      best_trim   <= '0;
      best_range  <= '0;
      trim        <= {4{TRIM_RESET}};
      ramp_range  <= '0;
      failed      <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;

      case (step)
        IDLE: begin
          if (start) begin
            range_now   <= '0;
            bit_now     <= 3'd4;
            trim_search <= '0;
            found       <= '0;
            failed      <= '0;
            step        <= SET_BIT;
          end
        end

        SET_BIT: begin
          for (int k = 0; k < 4; k++)
            trim_search[5*k + int'(bit_now)] <= 1'b1;
          ones <= '0;
          step <= VOTE;
        end

        VOTE: begin
          if (counting)
            for (int k = 0; k < 4; k++)
              ones[6*k +: 6] <= ones[6*k +: 6] + {3'd0, word_ones[3*k +: 3]};
          if (last_word)
            step <= DECIDE;
        end

        // A one means the sign boundary lies below the held input, so the
        // ramp has too much lead and the bit is cleared again.
        DECIDE: begin
          for (int k = 0; k < 4; k++) begin
            last_one[k] <= ones[6*k +: 6] >= 6'd16;
            if (ones[6*k +: 6] >= 6'd16)
              trim_search[5*k + int'(bit_now)] <= 1'b0;
          end
          if (bit_now == 3'd0)
            step <= RANGE_END;
          else begin
            bit_now <= bit_now - 3'd1;
            step    <= SET_BIT;
          end
        end

        // A result is kept when it is off both ends and nearer trim 16 than
        // the best so far. Ranges are tried upwards, so a tie keeps the lower.
        RANGE_END: begin
          for (int k = 0; k < 4; k++) begin
            if (!((trim_search[5*k +: 5] == 5'd0 && last_one[k]) ||
                  (trim_search[5*k +: 5] == 5'd31 && !last_one[k])) &&
                (!found[k] || distance(trim_search[5*k +: 5]) < distance(best_trim[5*k +: 5]))) begin
              found[k]            <= 1'b1;
              best_trim[5*k +: 5] <= trim_search[5*k +: 5];
              best_range[2*k +: 2] <= range_now;
            end
          end
          if (range_now == 2'd3)
            step <= FINISH;
          else begin
            range_now   <= range_now + 2'd1;
            bit_now     <= 3'd4;
            trim_search <= '0;
            step        <= SET_BIT;
          end
        end

        // A sub-lane with every range at an end returns to the reset range
        // and trim and raises its failure flag.
        FINISH: begin
          for (int k = 0; k < 4; k++) begin
            failed[k]            <= !found[k];
            trim[5*k +: 5]       <= found[k] ? best_trim[5*k +: 5] : TRIM_RESET;
            ramp_range[2*k +: 2] <= found[k] ? best_range[2*k +: 2] : 2'd0;
          end
          done <= 1'b1;
          step <= IDLE;
        end

        default: step <= IDLE;
      endcase

      if (step != IDLE && step != FINISH) begin
        trim       <= trim_search;
        ramp_range <= {4{range_now}};
      end
    end
  end

  assign busy = step != IDLE;

endmodule

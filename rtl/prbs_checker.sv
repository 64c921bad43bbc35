// PRBS-15 checker that locks by self-synchronisation and then runs free.
module prbs_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,         // words at data are real
  input  logic [15:0] data,           // bit 0 oldest
  input  logic        hold,           // keep lock through words that can't be read
  input  logic        clear_count,
  output logic        locked,
  output logic [15:0] expected,       // bit 0 oldest, aligned with data
  output logic [3:0]  expected_history,
  output logic [4:0]  sync_errors,    // self-synchronised error flags in this word
  output logic [15:0] error_count
);

  localparam int LOCK_WORDS = 4;     // clean words in a row to lock
  localparam int LOSS_WORDS = 4;     // bad words in a row to lose lock
  localparam int LOSS_ERRORS = 4;    // errors that make a word bad

  logic [14:0] received;             // last fifteen data bits, bit 14 newest
  logic [14:0] generator;            // last fifteen expected bits
  logic [30:0] data_stream, local_stream;
  logic [15:0] sync_flags, error_flags;
  logic [2:0]  clean_words, bad_words;
  logic [4:0]  word_errors;          // errors against the free-running sequence

  // SELF-SYNCHRONISED FLAGS
  // A wrong bit raises up to three flags here: at its own place and where
  // it feeds bits 14 and 15 later.
  always_comb begin
    data_stream = {data, received};
    for (int j = 0; j < 16; j++)
      sync_flags[j] = data_stream[15 + j] ^ data_stream[j + 1] ^ data_stream[j];
  end

  // FREE-RUNNING SEQUENCE
  always_comb begin
    local_stream = {16'd0, generator};
    for (int j = 0; j < 16; j++)
      local_stream[15 + j] = local_stream[j + 1] ^ local_stream[j];
  end

  assign expected         = local_stream[30:15];
  assign expected_history = generator[14:11];
  assign error_flags      = locked ? data ^ expected : '0;

  always_comb begin
    sync_errors = '0;
    word_errors = '0;
    for (int j = 0; j < 16; j++) begin
      sync_errors = sync_errors + {4'd0, sync_flags[j]};
      word_errors = word_errors + {4'd0, error_flags[j]};
    end
  end

  // LOCK
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      received    <= '0;
      generator   <= '0;
      locked      <= 1'b0;
      clean_words <= '0;
      bad_words   <= '0;
    end else if (!enable) begin
      locked      <= 1'b0;
      clean_words <= '0;
      bad_words   <= '0;
    end else begin
      received <= data[15:1];

      if (!locked) begin
        generator <= data[15:1];
        if (sync_errors != 5'd0)
          clean_words <= '0;
        else if (clean_words == 3'(LOCK_WORDS - 1))
          locked <= 1'b1;
        else
          clean_words <= clean_words + 3'd1;
      end else begin
        generator   <= expected[15:1];
        clean_words <= '0;
        if (hold || word_errors < 5'(LOSS_ERRORS))
          bad_words <= '0;
        else if (bad_words == 3'(LOSS_WORDS - 1)) begin
          locked    <= 1'b0;
          bad_words <= '0;
        end else
          bad_words <= bad_words + 3'd1;
      end
    end
  end

  // ERROR COUNT
  // Counted while locked and not held, saturating.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      error_count <= '0;
    else if (clear_count)
      error_count <= '0;
    else if (enable && locked && !hold)
      error_count <= (error_count > 16'hffff - 16'(word_errors)) ? 16'hffff
                                                                 : error_count + 16'(word_errors);
  end

endmodule

// Ping-pong bank capture on both clk_capture edges and word assembly on clk_word.
module bank_capture (
  input  logic        clk_capture,
  input  logic        clk_word,
  input  logic        rst_capture_n,
  input  logic        rst_word_n,
  input  logic [27:0] bank_a,
  input  logic [27:0] bank_b,
  output logic [47:0] codes          // code of word bit j at [3j +: 3]
);

  // BIT ORDER
  // bank_a[7k + i] and bank_b[7k + i] are arbiter outputs q_i of sub-lane k.
  // A banks hold the four bits sampled in the first half of a clk_capture
  // period and B banks the four after them, so a rising-edge A capture
  // followed by the next falling-edge B capture is eight consecutive bits.
  // A word is the two most recent such pairs at a clk_word rising edge:
  //   bits  3:0  A, clk_capture rising edge aligned with the previous clk_word edge
  //   bits  7:4  B, falling edge after it
  //   bits 11:8  A, rising edge half-way through the word period
  //   bits 15:12 B, falling edge before this clk_word edge
  // Bit 4n + k is sampled by sub-lane k and bit 0 is the oldest.

  logic [27:0]  held_a;
  logic [55:0]  newer_pair;           // {B, A}
  logic [55:0]  older_pair;
  logic [111:0] word;                 // thermometer of word bit j at [7j +: 7]

  // A BANKS, RISING EDGE
  always_ff @(posedge clk_capture or negedge rst_capture_n) begin
    if (!rst_capture_n)
      held_a <= '0;
    else
      held_a <= bank_a;
  end

  // B BANKS, FALLING EDGE
  // Pairs move on the falling edge so that they are half a capture period
  // old at every clk_word edge. The word then never depends on which
  // clk_capture rising edge is seen first when the two clocks rise together.
  always_ff @(negedge clk_capture or negedge rst_capture_n) begin
    if (!rst_capture_n) begin
      newer_pair <= '0;
      older_pair <= '0;
    end else begin
      newer_pair <= {bank_b, held_a};
      older_pair <= newer_pair;
    end
  end

  // WORD
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      word <= '0;
    else
      word <= {newer_pair, older_pair};
  end

  // CODES
  for (genvar j = 0; j < 16; j++) begin : g_code
    thermometer_to_binary decode (
      .thermometer (word[7*j +: 7]),
      .code        (codes[3*j +: 3])
    );
  end

endmodule

// PRBS-15 (x^15 + x^14 + 1) source of sixteen bits a word for loop-back tests.
module prbs_generator (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] word           // bit 0 oldest
);

  logic [14:0] state;                // last fifteen bits, bit 14 newest
  logic [30:0] stream;

  always_comb begin
    stream = {16'd0, state};
    for (int j = 0; j < 16; j++)
      stream[15 + j] = stream[j + 1] ^ stream[j];
  end

  assign word = stream[30:15];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= '1;
    else
      state <= stream[30:16];
  end

endmodule

// Settle wait after a setting change, then a window of words to count over.
module settle_window #(
  parameter int SETTLE_WORDS = 6,
  parameter int COUNT_WORDS = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic restart,             // the setting changes on this word
  output logic counting,            // this word lies inside the window
  output logic last                 // last word of the window
);

  localparam int TOTAL = SETTLE_WORDS + COUNT_WORDS;
  localparam int WIDTH = $clog2(TOTAL);

  logic [WIDTH-1:0] words;
  logic             running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words   <= '0;
      running <= 1'b0;
    end else if (restart) begin
      words   <= '0;
      running <= 1'b1;
    end else if (running) begin
      words <= words + 1'b1;
      if (last)
        running <= 1'b0;
    end
  end

  assign counting = running && words >= WIDTH'(SETTLE_WORDS);
  assign last     = running && words == WIDTH'(TOTAL - 1);

endmodule

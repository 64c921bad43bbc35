  // WORD CLOCK AND RESET
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #5 clk = ~clk;

  // Reset is released 1 ns after a rising edge, clear of the flops' inputs.
  task automatic release_reset(input int edges);
    repeat (edges) @(posedge clk);
    #1 rst_n = 1'b1;
  endtask

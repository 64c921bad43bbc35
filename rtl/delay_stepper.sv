// Walks the clock delay code one step per word towards its register value.
module delay_stepper (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,
  output logic [5:0] code
);

  // A jump in the code could give the clock dividers a runt pulse, so the
  // code never moves by more than one step per word.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code <= 6'd32;
    else if (code < target)
      code <= code + 6'd1;
    else if (code > target)
      code <= code - 6'd1;
  end

endmodule

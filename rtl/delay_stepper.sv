// Walks the clock delay code one step per word towards its register value.
module delay_stepper (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [5:0] target,
  input  logic       load,         // takes load_code at once, after a clock watchdog return
  input  logic [5:0] load_code,
  output logic [5:0] code,
  output logic [5:0] code_gray     // the same code in Gray, registered with it
);

  logic [5:0] next_code;

  // A jump in the code could give the clock dividers a runt pulse, so the
  // code never moves by more than one step per word. A load takes the code
  // that the watchdog has already walked the delay output to.
  always_comb begin
    next_code = code;
    if (load)
      next_code = load_code;
    else if (code < target)
      next_code = code + 6'd1;
    else if (code > target)
      next_code = code - 6'd1;
  end

  // The Gray copy crosses to the reference clock, so it comes from a
  // register of its own rather than from gates after code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= 6'd32;
      code_gray <= 6'd32 ^ 6'd16;
    end else begin
      code      <= next_code;
      code_gray <= next_code ^ (next_code >> 1);
    end
  end

endmodule

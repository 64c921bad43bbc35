// Seven-bit thermometer to three-bit code by counting ones.
module thermometer_to_binary (
  input  logic [6:0] thermometer,
  output logic [2:0] code
);

  // A bubble moves the code by one instead of breaking it.
  always_comb begin
    code = 3'd0;
    for (int i = 0; i < 7; i++)
      code = code + {2'b00, thermometer[i]};
  end

endmodule

`timescale 1ns / 1ps

module tb_thermometer;

  logic [6:0] thermometer;
  logic [2:0] code;
  int passed = 0;
  int failed = 0;

  thermometer_to_binary dut (
    .thermometer (thermometer),
    .code        (code)
  );

  // Every pattern, clean or with bubbles, gives its number of ones.
  initial begin
    for (int pattern = 0; pattern < 128; pattern++) begin
      thermometer = 7'(pattern);
      #1;
      if (code === 3'($countones(thermometer)))
        passed++;
      else begin
        failed++;
        $display("FAIL thermometer %b gave %0d", thermometer, code);
      end
    end

    // Clean codes and one-bubble codes by name.
    thermometer = 7'b0001111; #1;
    if (code === 3'd4) passed++; else begin failed++; $display("FAIL clean 4 gave %0d", code); end
    thermometer = 7'b0010111; #1;
    if (code === 3'd4) passed++; else begin failed++; $display("FAIL bubble 4 gave %0d", code); end
    thermometer = 7'b1111111; #1;
    if (code === 3'd7) passed++; else begin failed++; $display("FAIL full scale gave %0d", code); end
    thermometer = 7'b0000000; #1;
    if (code === 3'd0) passed++; else begin failed++; $display("FAIL zero gave %0d", code); end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

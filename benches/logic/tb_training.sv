`timescale 1ns / 1ps

module tb_training;

  localparam real UI = 0.625;

  `include "logic_ports.svh"

  logic [47:0] next_codes = '0;      // codes of the next word's bits, written mid-word
  logic [47:0] codes_now = '0;
  logic [47:0] codes_before = '0;

  hebtime_rx_logic dut (.*);

  function automatic logic [6:0] thermometer(input logic [2:0] code);
    return 7'((8'd1 << code) - 8'd1);
  endfunction

  // Bit j of a word is sampled j UI after the word's clk_word edge by
  // sub-lane j mod 4 and written 3 UI later into its A bank (j mod 8 < 4)
  // or its B bank, as the ping-pong latches do.
  task automatic write_bank(input logic [47:0] word_codes, input int j);
    if (j % 8 < 4)
      bank_a[7*(j % 4) +: 7] = thermometer(word_codes[3*j +: 3]);
    else
      bank_b[7*(j % 4) +: 7] = thermometer(word_codes[3*j +: 3]);
  endtask

  initial begin
    #5;
    forever begin
      for (int slot = 0; slot < 16; slot++) begin
        if (slot == 0) begin
          clk_word     = 1'b1;
          codes_before = codes_now;
          codes_now    = next_codes;
        end
        if (slot == 8)
          clk_word = 1'b0;
        if (slot % 4 == 0)
          clk_capture = (slot % 8 == 0);

        if (slot >= 3)
          write_bank(codes_now, slot - 3);
        else
          write_bank(codes_before, slot + 13);
        #(UI);
      end
    end
  end

endmodule

`timescale 1ns / 1ps

module tb_training;

  localparam real UI = 0.625;

  `include "logic_ports.svh"

  logic [47:0] next_codes = '0;      // codes of the next word's bits, written mid-word
  logic [47:0] codes_now = '0;
  logic [47:0] codes_before = '0;

  // The harness steps on word_tick, which runs on when clk_word stops. A
  // delay code above stop_above stops clk_word and clk_capture from the next
  // word on, as a delay line that loses the clock would, and a code at or
  // below it lets them run again. The default 64 never stops them.
  logic        word_tick = 1'b0;
  logic [6:0]  stop_above = 7'd64;
  logic        word_running = 1'b1;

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
          word_running = $isunknown(delay) || {1'b0, delay} <= stop_above;
          word_tick    = 1'b1;
          clk_word     = word_running;
          codes_before = codes_now;
          codes_now    = next_codes;
        end
        if (slot == 8) begin
          word_tick = 1'b0;
          clk_word  = 1'b0;
        end
        if (slot % 4 == 0)
          clk_capture = word_running && (slot % 8 == 0);

        // The reference clock has the word period at its own phase.
        if (slot == 5)
          clk_reference = 1'b1;
        if (slot == 13)
          clk_reference = 1'b0;

        if (slot >= 3)
          write_bank(codes_now, slot - 3);
        else
          write_bank(codes_before, slot + 13);
        #(UI);
      end
    end
  end

endmodule

`timescale 1ns / 1ps

module tb_training;

  localparam real UI = 0.625;

  logic        clk_capture = 1'b0;
  logic        clk_word = 1'b0;
  logic        rst_n = 1'b0;
  logic [27:0] bank_a = '0;
  logic [27:0] bank_b = '0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [19:0] trim;
  logic [7:0]  ramp_range;
  logic [5:0]  delay;
  logic [1:0]  level_shift;
  logic        cal_en;
  logic [15:0] data;
  logic        data_valid;
  logic [7:0]  status;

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

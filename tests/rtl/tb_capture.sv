`timescale 1ns / 1ps

module tb_capture;

  // Clock-tree latency of clk_capture and clk_word against the bank writes.
  parameter real CLOCK_LATENCY = 0.0;

  localparam real UI = 0.625;
  localparam real FIRST_SAMPLE = 22.5;   // a clk_capture rising edge before latency
  localparam int  BITS = 1600;
  localparam int  VALID_EDGES = 8;       // clk_word edges from reset assertion to data_valid

  `include "logic_ports.svh"

  int passed = 0;
  int failed = 0;
  int seed = 11;

  hebtime_rx_logic dut (.*);

  // CLOCKS
  // Rising edges of both clocks at 2.5 ns + 10 ns k, and of clk_capture
  // also half-way between, plus the latency.
  initial begin
    #(2.5 + CLOCK_LATENCY);
    forever begin
      clk_capture = 1'b1; #2.5;
      clk_capture = 1'b0; #2.5;
    end
  end

  initial begin
    #(2.5 + CLOCK_LATENCY);
    forever begin
      clk_word = 1'b1; #5.0;
      clk_word = 1'b0; #5.0;
    end
  end

  // BANK WRITES
  // Bit n is sampled at FIRST_SAMPLE + n UI by sub-lane n mod 4. It is
  // written 3 UI later into bank A when it was sampled in the first half of
  // a clk_capture period and into bank B otherwise.
  logic [6:0] pattern [BITS];

  initial begin
    void'($urandom(seed));
    for (int n = 0; n < BITS; n++)
      pattern[n] = 7'($urandom(seed));
    #(FIRST_SAMPLE + 3 * UI);
    for (int n = 0; n < BITS; n++) begin
      if (n % 8 < 4)
        bank_a[7 * (n % 4) +: 7] = pattern[n];
      else
        bank_b[7 * (n % 4) +: 7] = pattern[n];
      #UI;
    end
  end

  // CHECKS
  // The word registered at a clk_word edge W starts with the bit sampled at
  // W - 24 UI. With mid-scale thresholds a bit decides 1 for codes 4 to 7,
  // and that decision leaves the DFE four clk_word edges later.
  logic [15:0] signs [$];
  int          edges_since_reset = 0;

  function automatic int code_of(input int n);
    return $countones(pattern[n]);
  endfunction

  always @(posedge clk_word) begin
    real nominal;
    int  oldest;
    logic [15:0] word_signs;
    logic [15:0] want;

    #0.1;
    nominal = $realtime - 0.1 - CLOCK_LATENCY;
    oldest = int'((nominal - 24 * UI - FIRST_SAMPLE) / UI);
    edges_since_reset++;

    if (rst_n && edges_since_reset > 3 && oldest >= 0 && oldest + 15 < BITS) begin
      for (int j = 0; j < 16; j++) begin
        if (dut.capture.codes[3*j +: 3] === 3'(code_of(oldest + j)))
          passed++;
        else begin
          failed++;
          if (failed <= 10)
            $display("FAIL t=%0.3f bit %0d: code %0d, expected %0d", $realtime,
                     j, dut.capture.codes[3*j +: 3], code_of(oldest + j));
        end
        word_signs[j] = code_of(oldest + j) >= 4;
      end
      signs.push_back(word_signs);
    end else
      signs.push_back('x);

    if (signs.size() > 4) begin
      want = signs.pop_front();
      // data_valid may trail the first real word but must be up by then.
      if (!$isunknown(want) && (data_valid === 1'b1 || edges_since_reset > VALID_EDGES)) begin
        if (data === want && data_valid === 1'b1)
          passed++;
        else begin
          failed++;
          if (failed <= 10)
            $display("FAIL t=%0.3f data %h valid %b, expected %h", $realtime, data, data_valid, want);
        end
      end
    end
  end

  // Reset empties the capture registers and the DFE pipeline.
  always @(negedge rst_n) begin
    signs.delete();
    edges_since_reset = 0;
  end

  `include "register_access.svh"

  // SEQUENCE
  // The register block leaves reset on the second clk_word edge after
  // rst_n rises, so writes wait for it. The second reset is released with
  // clk_capture high and clk_word low, so a word that started on the wrong
  // clk_capture edge would show here.
  initial begin
    rst_n = 1'b0;
    #3.3 rst_n = 1'b1;
    repeat (2) @(posedge clk_word);
    write_register(6'h05, 16'h0001);
    #(BITS * UI / 2);
    #0.4 rst_n = 1'b0;
    #7.3 rst_n = 1'b1;
    repeat (2) @(posedge clk_word);
    write_register(6'h05, 16'h0001);
    #(BITS * UI / 2 - 40);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

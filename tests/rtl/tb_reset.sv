`timescale 1ns / 1ps

module tb_reset;

  `include "logic_ports.svh"
  `include "checks.svh"

  int unknown = 0;
  int seed = 5;
  bit clocks_on = 1'b0;
  bit word_on = 1'b1;
  bit word_held = 1'b0;
  bit stop_above_on = 1'b0;
  logic [5:0] stop_above = 6'd63;
  bit watch = 1'b0;

  hebtime_rx_logic dut (.*);

  // Settle, adaptation, lock time-out and stage time-out words.
  function automatic logic [5:0] training_address(input int n);
    return (n == 0) ? 6'h0f : 6'h22 + 6'(n - 1);
  endfunction

  function automatic logic [15:0] training_reset(input int n);
    case (n)
      0:       return 16'd5;
      1:       return 16'd512;
      2:       return 16'd256;
      default: return 16'd8192;
    endcase
  endfunction

  // Reduction XOR is unknown when any bit is. Icarus gets $isunknown of a
  // concatenation wrong, so it is not used here.
  function automatic bit outputs_known();
    return (^{reg_rdata, trim, ramp_range, delay, level_shift, cal_en, data, data_valid, status}) !== 1'bx;
  endfunction

  task automatic check_reset_values(input string when);
    check(trim === {4{5'd16}}, {when, ": trims 16"});
    check(ramp_range === 8'h00, {when, ": ramp ranges 0"});
    check(delay === 6'd32, {when, ": delay 32"});
    check(data === '0 && data_valid === 1'b0, {when, ": data cleared"});
    check(cal_en === 1'b0 && level_shift === 2'b00, {when, ": VTC controls low"});
    check(status === 9'h000, {when, ": status idle"});
  endtask

  // CLOCKS
  // clk_word and clk_capture stop low while word_on is clear or word_held
  // is set. The reference clock has the word period at an unrelated phase
  // and never stops.
  always begin
    wait (clocks_on);
    if ((word_on && !word_held) || clk_word) begin
      clk_capture = 1'b1; clk_word = ~clk_word;
    end
    #2.5;
    clk_capture = 1'b0; #2.5;
  end

  always begin
    wait (clocks_on);
    #3.3 clk_reference = 1'b1;
    #5.0 clk_reference = 1'b0;
    #1.7;
  end

  // A delay line that loses the clock above stop_above, as clk_delay might.
  always @(delay or stop_above_on)
    word_on = !stop_above_on || delay <= stop_above;

  // An unknown delay can stop clk_word for good, so the run is bounded and
  // a hang counts as a failure.
  initial begin
    #30ms;
    check(1'b0, "testbench timed out");
    $display("%0d unknown outputs", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Random banks move between the capture edges.
  always @(negedge clk_capture) begin
    #1.2 bank_a = 28'($urandom(seed));
    #2.5 bank_b = 28'($urandom(seed));
  end

  // No unknown output at any edge or between edges after the first reset.
  always @(clk_capture or clk_word or clk_reference or reg_addr) begin
    if (watch) begin
      #0.3;
      if (!outputs_known())
        unknown++;
      check(outputs_known(), "unknown output");
    end
  end

  `include "register_access.svh"

  initial begin
    logic [15:0] value;
    logic [4:0]  written [64];
    logic [5:0]  previous;

    // ASYNCHRONOUS ASSERTION
    // Reset comes before any clock edge and must clear every output alone.
    rst_n = 1'b0;
    #1;
    if (!outputs_known())
      unknown++;
    check(outputs_known(), "unknown output in reset without clocks");
    check_reset_values("reset without clocks");
    watch = 1'b1;

    clocks_on = 1'b1;
    #33.7 rst_n = 1'b1;
    repeat (3) @(posedge clk_word);

    // RESET VALUES
    for (int k = 0; k < 4; k++) begin
      read_register(6'(k), value);
      check(value === 16'd16, $sformatf("trim %0d reads %0d after reset", k, value));
    end
    for (int k = 0; k < 4; k++) begin
      read_register(6'h08 + 6'(k), value);
      check(value === 16'd0, $sformatf("ramp range %0d reads %0d after reset", k, value));
    end
    read_register(6'h04, value);
    check(value === 16'd32, "delay reads 32 after reset");
    read_register(6'h05, value);
    check(value === 16'd0, "control reads 0 after reset");
    read_register(6'h07, value);
    check(value === 16'd32, "current delay reads 32 after reset");
    for (int h = 0; h < 16; h++) begin
      read_register(6'h10 + 6'(h), value);
      check(value === 16'd14, $sformatf("threshold %0d reads %0d after reset", h, value));
    end

    // WRITE AND READ BACK
    for (int k = 0; k < 4; k++) begin
      written[k] = 5'($urandom(seed));
      write_register(6'(k), {11'h7ff, written[k]});
    end
    for (int k = 0; k < 4; k++) begin
      written[8 + k] = 5'($urandom(seed) % 4);
      write_register(6'h08 + 6'(k), {14'h3fff, written[8 + k][1:0]});
    end
    for (int h = 0; h < 16; h++) begin
      written[16 + h] = 5'($urandom(seed));
      write_register(6'h10 + 6'(h), {11'h7ff, written[16 + h]});
    end
    for (int k = 0; k < 4; k++) begin
      read_register(6'(k), value);
      check(value === {11'd0, written[k]}, $sformatf("trim %0d read back", k));
      check(trim[5*k +: 5] === written[k], $sformatf("trim %0d output", k));
    end
    for (int k = 0; k < 4; k++) begin
      read_register(6'h08 + 6'(k), value);
      check(value === {14'd0, written[8 + k][1:0]}, $sformatf("ramp range %0d read back", k));
      check(ramp_range[2*k +: 2] === written[8 + k][1:0], $sformatf("ramp range %0d output", k));
    end
    for (int h = 0; h < 16; h++) begin
      read_register(6'h10 + 6'(h), value);
      check(value === {11'd0, written[16 + h]}, $sformatf("threshold %0d read back", h));
    end
    read_register(6'h25, value);
    check(value === 16'd63, "sweep top reads 63 after reset");
    write_register(6'h25, 16'hffd5);
    read_register(6'h25, value);
    check(value === 16'h0015, "sweep top read back");
    write_register(6'h25, 16'd63);
    for (int address = 6'h26; address < 64; address++) begin
      read_register(6'(address), value);
      check(value === 16'd0, $sformatf("unmapped address %h reads zero", address));
    end

    // TRAINING REGISTERS
    for (int n = 0; n < 4; n++) begin
      read_register(training_address(n), value);
      check(value === training_reset(n), $sformatf("register %h reads %0d after reset", training_address(n), value));
      write_register(training_address(n), 16'(40000 + n));
      read_register(training_address(n), value);
      check(value === 16'(40000 + n), $sformatf("register %h read back", training_address(n)));
      write_register(training_address(n), training_reset(n));
    end
    for (int address = 6'h0c; address < 6'h0f; address++) begin
      read_register(6'(address), value);
      check(value === 16'd0, $sformatf("training result %h reads zero after reset", address));
    end

    // SHIFT TABLE
    // Reset entries are boundaries shifted by 8 codes, then written values
    // read back in order through the auto-incrementing pointer.
    write_register(6'h20, 16'd0);
    for (int i = 0; i < 56; i++) begin
      int shifted;
      shifted = 4 * (i % 7) + 2;
      shifted = (i % 14 < 7) ? shifted + 32 : shifted - 32;
      read_register(6'h21, value);
      check(value === {8'd0, 8'(shifted)}, $sformatf("table entry %0d reads %0d after reset, not %0d", i, value, shifted));
      write_register(6'h21, {8'hff, 8'(3 * i - 80)});
    end
    read_register(6'h20, value);
    check(value === 16'd0, "pointer wraps after entry 55");
    for (int i = 0; i < 56; i++) begin
      read_register(6'h21, value);
      check(value === {8'd0, 8'(3 * i - 80)}, $sformatf("table entry %0d read back", i));
      write_register(6'h21, {8'd0, 8'(3 * i - 80)});
    end
    write_register(6'h20, 16'd60);
    read_register(6'h20, value);
    check(value === 16'd0, "pointer beyond the table returns to zero");

    // CONTROL AND STATUS
    write_register(6'h05, 16'h000e);
    check(cal_en === 1'b1 && level_shift === 2'b11, "cal_en and level shifts set");
    check(data_valid === 1'b0 && status[2:0] === 3'd0, "idle without mission");
    write_register(6'h05, 16'h0005);
    check(cal_en === 1'b0 && level_shift === 2'b01, "lvl_up alone");
    repeat (6) @(posedge clk_word);
    #1;
    check(data_valid === 1'b1, "data valid in mission");
    read_register(6'h06, value);
    check(value === 16'h0044, $sformatf("status reads %h in mission", value));

    // DELAY WALK
    // One step per clk_word edge towards the written value, up then down.
    write_register(6'h04, 16'd40);
    previous = delay;
    repeat (12) begin
      @(posedge clk_word);
      #1;
      check(delay - previous <= 6'd1 && (delay == 6'd40 || delay == previous + 6'd1),
            $sformatf("delay steps up %0d to %0d", previous, delay));
      previous = delay;
    end
    check(delay === 6'd40, "delay reaches 40");
    write_register(6'h04, 16'd3);
    previous = delay;
    repeat (40) begin
      @(posedge clk_word);
      #1;
      check(delay == 6'd3 || delay == previous - 6'd1,
            $sformatf("delay steps down %0d to %0d", previous, delay));
      previous = delay;
    end
    read_register(6'h07, value);
    check(value === 16'd3, "current delay reads 3");

    // LOOP-BACK
    check(status[3] === 1'b0, "no lock on random banks");
    write_register(6'h05, 16'h0021);
    repeat (8) @(posedge clk_word);
    read_register(6'h06, value);
    check(value === 16'h004c, $sformatf("status reads %h in loop-back", value));
    read_register(6'h0e, value);
    check(value === 16'd0, "no error in loop-back");
    write_register(6'h05, 16'h0001);
    repeat (8) @(posedge clk_word);
    check(status[3] === 1'b0, "lock lost after loop-back");

    // CLOCK WATCHDOG
    // The line loses the clock above code 12. Codes 11 and 12 pass for one
    // word each on the way up, so code 10, where the delay rested, is the
    // last good one. Every delay step must come at least two reference
    // cycles after the one before, and the stopped clock must come back.
    write_register(6'h04, 16'd10);
    repeat (40) @(posedge clk_word);
    check(delay === 6'd10 && status[8] === 1'b0, "delay at 10, no watchdog flag");
    stop_above = 6'd12;
    stop_above_on = 1'b1;
    write_register(6'h04, 16'd20);
    for (int i = 0; i < 100 && word_on; i++)
      @(posedge clk_reference);
    #1 check(delay === 6'd13, $sformatf("clock lost at code %0d, 13 expected", delay));
    previous = delay;
    fork
      begin : steps
        realtime last_step;
        last_step = $realtime;
        forever begin
          @(delay);
          check(delay - previous == 6'd1 || previous - delay == 6'd1,
                $sformatf("watchdog step %0d to %0d", previous, delay));
          check($realtime - last_step >= 19.9, "watchdog steps closer than two reference cycles");
          previous = delay;
          last_step = $realtime;
        end
      end
      begin
        repeat (80) @(posedge clk_reference);
      end
    join_any
    disable steps;
    #1 check(word_on && delay === 6'd10, $sformatf("delay returned to %0d, 10 expected", delay));
    check(status[8] === 1'b1, "watchdog flag set");
    stop_above_on = 1'b0;
    repeat (20) @(posedge clk_word);
    #1 check(delay === 6'd10 && dut.override === 1'b0, "delay held at 10 by the word domain");
    read_register(6'h04, value);
    check(value === 16'd10, $sformatf("delay register reads %0d after the watchdog, 10 expected", value));
    read_register(6'h06, value);
    check(value[8] === 1'b1 && value[2:0] === 3'd4, $sformatf("status reads %h after the watchdog", value));

    // TRAINING ON RANDOM BANKS
    // Calibration and the sweep run on codes that make no sense, and every
    // output must stay known throughout.
    write_register(6'h0f, 16'd4);
    write_register(6'h05, 16'h0010);
    repeat (3) @(posedge clk_word);
    #1 check(status[7] === 1'b1 && status[2:0] === 3'd1 && cal_en === 1'b1, "training starts with calibration");
    repeat (400) @(posedge clk_word);
    #1 check(status[7] === 1'b1 && status[2:0] === 3'd2 && cal_en === 1'b0, "phase sweep follows calibration");
    repeat (100) @(posedge clk_word);

    // ASYNCHRONOUS RESET WHILE RUNNING
    @(posedge clk_capture);
    #1.1 rst_n = 1'b0;
    #0.1 check_reset_values("reset while running");
    #13.3 rst_n = 1'b1;
    repeat (20) @(posedge clk_word);
    #1 check(status === 9'h000 && cal_en === 1'b0, "training stopped by reset");

    // RESET WITHOUT clk_word
    // The watchdog has no good code after reset, so a clk_word that has not
    // started yet must not trip it.
    word_held = 1'b1;
    @(negedge clk_word);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (100) @(posedge clk_reference);
    #1 check(status === 9'h000 && delay === 6'd32 && dut.override === 1'b0,
             "watchdog idle while clk_word has not started");
    word_held = 1'b0;
    repeat (20) @(posedge clk_word);
    #1 check(status === 9'h000 && delay === 6'd32, "clk_word starts after reset");

    $display("%0d unknown outputs", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

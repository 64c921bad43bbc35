`timescale 1ns / 1ps

module lane_cosim #(
  parameter string SETTINGS_FILE = "lane_settings.txt",   // opened in the simulator's working directory
  parameter real   LOAD_HALF_PERIOD = 0.02                 // ns
) (
  input  logic [59:0] in,
  output logic [62:0] out
);

  // INPUTS
  logic        rst_n, clk_capture, clk_word, clk_reference;
  logic [27:0] bank_a, bank_b;

  assign rst_n         = in[0];
  assign clk_capture   = in[1];
  assign clk_word      = in[2];
  assign bank_a        = in[30:3];
  assign bank_b        = in[58:31];
  assign clk_reference = in[59];

  // LOGIC
  logic        logic_clk_word;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [19:0] trim;
  logic [7:0]  ramp_range;
  logic [5:0]  delay;
  logic [1:0]  level_shift;
  logic        cal_en;
  logic [15:0] data;
  logic        data_valid;
  logic [8:0]  status;

  hebtime_rx_logic receiver (
    .clk_capture   (clk_capture),
    .clk_word      (logic_clk_word),
    .clk_reference (clk_reference),
    .rst_n         (rst_n),
    .bank_a        (bank_a),
    .bank_b        (bank_b),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_we        (reg_we),
    .reg_rdata     (),
    .trim          (trim),
    .ramp_range    (ramp_range),
    .delay         (delay),
    .level_shift   (level_shift),
    .cal_en        (cal_en),
    .data          (data),
    .data_valid    (data_valid),
    .status        (status)
  );

  assign out = {status[8], ramp_range, status[7:0], cal_en, level_shift, delay, trim, data_valid, data};

  // SETTINGS FILE
  // The file is read when the simulation starts, from the run folder, so one
  // library serves every corner and every trained setting.
  logic [4:0] threshold_setting [16];
  logic [4:0] trim_setting [4];
  logic [1:0] range_setting [4];
  logic [5:0] delay_setting;

  function automatic bit is_number(input string token);
    if (token.len() == 0 || token.len() > 3)
      return 1'b0;
    for (int i = 0; i < token.len(); i++)
      if (token[i] < "0" || token[i] > "9")
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic int number(input string token);
    int value = 0;
    for (int i = 0; i < token.len(); i++)
      value = 10 * value + int'(token[i]) - 48;
    return value;
  endfunction

  initial begin
    int    fd, line_number, index, value;
    string line, token, tokens [$];
    byte   c;
    bit    threshold_seen [16];
    bit    trim_seen [4];
    bit    range_seen [4];
    bit    delay_seen;

    fd = $fopen(SETTINGS_FILE, "r");
    if (fd == 0)
      $fatal(1, "lane_cosim: cannot open settings file %s", SETTINGS_FILE);

    foreach (threshold_seen[h]) threshold_seen[h] = 1'b0;
    foreach (trim_seen[k]) trim_seen[k] = 1'b0;
    foreach (range_seen[k]) range_seen[k] = 1'b0;
    delay_seen = 1'b0;
    line_number = 0;

    while ($fgets(line, fd) > 0) begin
      line_number++;
      while (line.len() > 0 && (line[line.len() - 1] == 8'd10 || line[line.len() - 1] == 8'd13))
        line = line.substr(0, line.len() - 2);

      // Split on blanks up to a comment. Characters are compared as codes
      // because simulators differ on escapes such as \r in literals.
      tokens.delete();
      token = "";
      for (int i = 0; i < line.len(); i++) begin
        c = line[i];
        if (c == 8'd35)
          break;
        if (c == 8'd32 || c == 8'd9) begin
          if (token.len() > 0)
            tokens.push_back(token);
          token = "";
        end else
          token = {token, string'(c)};
      end
      if (token.len() > 0)
        tokens.push_back(token);
      if (tokens.size() == 0)
        continue;

      if (tokens[0] == "threshold" && tokens.size() == 3 && is_number(tokens[1]) && is_number(tokens[2])) begin
        index = number(tokens[1]);
        value = number(tokens[2]);
        if (index > 15 || value > 31 || threshold_seen[index])
          $fatal(1, "lane_cosim: %s line %0d: bad or repeated threshold", SETTINGS_FILE, line_number);
        threshold_setting[index] = 5'(value);
        threshold_seen[index] = 1'b1;
      end else if (tokens[0] == "trim" && tokens.size() == 3 && is_number(tokens[1]) && is_number(tokens[2])) begin
        index = number(tokens[1]);
        value = number(tokens[2]);
        if (index > 3 || value > 31 || trim_seen[index])
          $fatal(1, "lane_cosim: %s line %0d: bad or repeated trim", SETTINGS_FILE, line_number);
        trim_setting[index] = 5'(value);
        trim_seen[index] = 1'b1;
      end else if (tokens[0] == "range" && tokens.size() == 3 && is_number(tokens[1]) && is_number(tokens[2])) begin
        index = number(tokens[1]);
        value = number(tokens[2]);
        if (index > 3 || value > 3 || range_seen[index])
          $fatal(1, "lane_cosim: %s line %0d: bad or repeated range", SETTINGS_FILE, line_number);
        range_setting[index] = 2'(value);
        range_seen[index] = 1'b1;
      end else if (tokens[0] == "delay" && tokens.size() == 2 && is_number(tokens[1])) begin
        value = number(tokens[1]);
        if (value > 63 || delay_seen)
          $fatal(1, "lane_cosim: %s line %0d: bad or repeated delay", SETTINGS_FILE, line_number);
        delay_setting = 6'(value);
        delay_seen = 1'b1;
      end else
        $fatal(1, "lane_cosim: %s line %0d: cannot read \"%s\"", SETTINGS_FILE, line_number, line);
    end
    $fclose(fd);

    foreach (threshold_seen[h])
      if (!threshold_seen[h])
        $fatal(1, "lane_cosim: %s has no threshold %0d", SETTINGS_FILE, h);
    foreach (trim_seen[k])
      if (!trim_seen[k])
        $fatal(1, "lane_cosim: %s has no trim %0d", SETTINGS_FILE, k);
    foreach (range_seen[k])
      if (!range_seen[k])
        $fatal(1, "lane_cosim: %s has no range %0d", SETTINGS_FILE, k);
    if (!delay_seen)
      $fatal(1, "lane_cosim: %s has no delay", SETTINGS_FILE);
  end

  // REGISTER LOAD
  // Each time rst_n rises the settings are written through the register
  // port, then mission mode is set. The logic's clk_word comes from a 40 ps
  // load clock until the delay code has walked to its setting, so the load
  // costs at most 2.6 ns of analog simulation instead of 64 word periods.
  // The clock chain must stay in reset meanwhile, because the code moves
  // faster than clk_delay can follow without runts.
  logic loading;
  logic load_clock;

  assign logic_clk_word = loading ? load_clock : clk_word;

  task automatic load_cycle;
    #LOAD_HALF_PERIOD load_clock = 1'b1;
    #LOAD_HALF_PERIOD load_clock = 1'b0;
  endtask

  task automatic load_write(input logic [5:0] address, input logic [15:0] value);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1'b1;
    load_cycle();
    reg_we    = 1'b0;
  endtask

  initial begin
    loading    = 1'b0;
    load_clock = 1'b0;
    reg_addr   = '0;
    reg_wdata  = '0;
    reg_we     = 1'b0;

    forever begin
      @(posedge rst_n);
      loading = 1'b1;
      repeat (3) load_cycle();

      for (int h = 0; h < 16; h++)
        load_write(6'h10 + 6'(h), {11'd0, threshold_setting[h]});
      for (int k = 0; k < 4; k++)
        load_write(6'(k), {11'd0, trim_setting[k]});
      for (int k = 0; k < 4; k++)
        load_write(6'h08 + 6'(k), {14'd0, range_setting[k]});
      load_write(6'h04, {10'd0, delay_setting});
      load_write(6'h05, 16'h0001);
      reg_addr = '0;

      while (delay != delay_setting)
        load_cycle();

      // Hand over on a low clk_word so that the logic sees no runt.
      wait (!clk_word);
      loading = 1'b0;
    end
  end

endmodule

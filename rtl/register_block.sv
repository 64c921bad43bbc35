// Control and status registers of the receiver logic on clk_word.
module register_block (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] write_data,    // upper bits are ignored
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        write_enable,
  output logic [15:0] read_data,
  input  logic [7:0]  status,
  input  logic [5:0]  delay_now,
  output logic [19:0] trim,          // sub-lane k at [5k +: 5]
  output logic [7:0]  ramp_range,    // sub-lane k at [2k +: 2]
  output logic [5:0]  delay_target,
  output logic [79:0] thresholds,    // history h at [5h +: 5]
  output logic [3:0]  control
);

  // ADDRESS MAP
  localparam logic [5:0] TRIM_BASE      = 6'h00;   // 0x00 to 0x03
  localparam logic [5:0] DELAY_ADDR     = 6'h04;
  localparam logic [5:0] CONTROL_ADDR   = 6'h05;
  localparam logic [5:0] STATUS_ADDR    = 6'h06;
  localparam logic [5:0] DELAY_NOW_ADDR = 6'h07;
  localparam logic [5:0] RANGE_BASE     = 6'h08;   // 0x08 to 0x0b
  localparam logic [5:0] THRESHOLD_BASE = 6'h10;   // 0x10 to 0x1f

  // RESET VALUES
  localparam logic [4:0] TRIM_RESET      = 5'd16;
  localparam logic [5:0] DELAY_RESET     = 6'd32;
  localparam logic [4:0] THRESHOLD_RESET = 5'd14;   // 3.5 codes

  // DECODE
  logic       trim_hit, range_hit, threshold_hit;
  logic [1:0] trim_index;
  logic [3:0] threshold_index;

  assign trim_hit        = address[5:2] == TRIM_BASE[5:2];
  assign range_hit       = address[5:2] == RANGE_BASE[5:2];
  assign threshold_hit   = address[5:4] == THRESHOLD_BASE[5:4];
  assign trim_index      = address[1:0];
  assign threshold_index = address[3:0];

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= {4{TRIM_RESET}};
      ramp_range   <= '0;
      delay_target <= DELAY_RESET;
      thresholds   <= {16{THRESHOLD_RESET}};
      control      <= '0;
    end else if (write_enable) begin
      if (trim_hit)
        trim[5*trim_index +: 5] <= write_data[4:0];
      if (range_hit)
        ramp_range[2*trim_index +: 2] <= write_data[1:0];
      if (address == DELAY_ADDR)
        delay_target <= write_data[5:0];
      if (address == CONTROL_ADDR)
        control <= write_data[3:0];
      if (threshold_hit)
        thresholds[5*threshold_index +: 5] <= write_data[4:0];
    end
  end

  // READS
  always_comb begin
    read_data = '0;
    if (trim_hit)
      read_data[4:0] = trim[5*trim_index +: 5];
    else if (address == DELAY_ADDR)
      read_data[5:0] = delay_target;
    else if (address == CONTROL_ADDR)
      read_data[3:0] = control;
    else if (address == STATUS_ADDR)
      read_data[7:0] = status;
    else if (address == DELAY_NOW_ADDR)
      read_data[5:0] = delay_now;
    else if (range_hit)
      read_data[1:0] = ramp_range[2*trim_index +: 2];
    else if (threshold_hit)
      read_data[4:0] = thresholds[5*threshold_index +: 5];
  end

endmodule

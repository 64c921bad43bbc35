// Control and status registers of the receiver logic on clk_word.
module register_block (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [5:0]   address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]  write_data,    // upper bits are ignored
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic         write_enable,
  output logic [15:0]  read_data,

  // read only
  input  logic [8:0]   status,
  input  logic [5:0]   delay_now,
  input  logic [7:0]   detail,
  input  logic [12:0]  eye,
  input  logic [15:0]  error_count,
  output logic         error_count_clear,

  // training loads, ahead of bus writes
  input  logic         trim_load,
  input  logic [19:0]  trim_value,
  input  logic [7:0]   ramp_range_value,
  input  logic         delay_load,
  input  logic [5:0]   delay_value,
  input  logic         thresholds_load,
  input  logic [79:0]  thresholds_value,

  output logic [19:0]  trim,          // sub-lane k at [5k +: 5]
  output logic [7:0]   ramp_range,    // sub-lane k at [2k +: 2]
  output logic [5:0]   delay_target,
  output logic [79:0]  thresholds,    // history h at [5h +: 5]
  output logic [5:0]   control,
  output logic [15:0]  settle_words,
  output logic [15:0]  adapt_words,
  output logic [15:0]  lock_timeout,
  output logic [15:0]  stage_timeout,
  output logic [5:0]   sweep_top,
  output logic [447:0] shift_table    // entry 14r + 7s + k at [8i +: 8]
);

  // ADDRESS MAP
  localparam logic [5:0] TRIM_BASE      = 6'h00;   // 0x00 to 0x03
  localparam logic [5:0] DELAY_ADDR     = 6'h04;
  localparam logic [5:0] CONTROL_ADDR   = 6'h05;
  localparam logic [5:0] STATUS_ADDR    = 6'h06;
  localparam logic [5:0] DELAY_NOW_ADDR = 6'h07;
  localparam logic [5:0] RANGE_BASE     = 6'h08;   // 0x08 to 0x0b
  localparam logic [5:0] DETAIL_ADDR    = 6'h0c;
  localparam logic [5:0] EYE_ADDR       = 6'h0d;
  localparam logic [5:0] ERRORS_ADDR    = 6'h0e;
  localparam logic [5:0] SETTLE_ADDR    = 6'h0f;
  localparam logic [5:0] THRESHOLD_BASE = 6'h10;   // 0x10 to 0x1f
  localparam logic [5:0] POINTER_ADDR   = 6'h20;
  localparam logic [5:0] TABLE_ADDR     = 6'h21;
  localparam logic [5:0] ADAPT_ADDR     = 6'h22;
  localparam logic [5:0] LOCK_ADDR      = 6'h23;
  localparam logic [5:0] TIMEOUT_ADDR   = 6'h24;
  localparam logic [5:0] TOP_ADDR       = 6'h25;

  // RESET VALUES
  localparam logic [4:0]  TRIM_RESET      = 5'd16;
  localparam logic [5:0]  DELAY_RESET     = 6'd32;
  localparam logic [4:0]  THRESHOLD_RESET = 5'd14;   // 3.5 codes
  localparam logic [15:0] SETTLE_RESET    = 16'd5;   // five vref time constants
  localparam logic [15:0] ADAPT_RESET     = 16'd512;
  localparam logic [15:0] LOCK_RESET      = 16'd256;
  localparam logic [15:0] TIMEOUT_RESET   = 16'd8192;
  localparam logic [5:0]  TOP_RESET       = 6'd63;
  localparam int          TABLE_ENTRIES   = 56;

  // A shift of +-8 codes (+-120 mV at 15 mV a code) at every range.
  function automatic logic [447:0] table_reset();
    for (int r = 0; r < 4; r++)
      for (int k = 0; k < 7; k++) begin
        table_reset[8*(14*r + k) +: 8]     = 8'(4*k + 2 + 32);
        table_reset[8*(14*r + 7 + k) +: 8] = 8'(4*k + 2 - 32);
      end
  endfunction

  // DECODE
  logic       trim_hit, range_hit, threshold_hit;
  logic [1:0] lane_index;
  logic [3:0] threshold_index;
  logic [5:0] pointer;

  assign trim_hit        = address[5:2] == TRIM_BASE[5:2];
  assign range_hit       = address[5:2] == RANGE_BASE[5:2];
  assign threshold_hit   = address[5:4] == THRESHOLD_BASE[5:4];
  assign lane_index      = address[1:0];
  assign threshold_index = address[3:0];

  assign error_count_clear = write_enable && address == ERRORS_ADDR;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim          <= {4{TRIM_RESET}};
      ramp_range    <= '0;
      delay_target  <= DELAY_RESET;
      thresholds    <= {16{THRESHOLD_RESET}};
      control       <= '0;
      settle_words  <= SETTLE_RESET;
      adapt_words   <= ADAPT_RESET;
      lock_timeout  <= LOCK_RESET;
      stage_timeout <= TIMEOUT_RESET;
      sweep_top     <= TOP_RESET;
      pointer       <= '0;
      shift_table   <= table_reset();
    end else begin
      if (write_enable) begin
        if (trim_hit)
          trim[5*lane_index +: 5] <= write_data[4:0];
        if (range_hit)
          ramp_range[2*lane_index +: 2] <= write_data[1:0];
        if (address == DELAY_ADDR)
          delay_target <= write_data[5:0];
        if (address == CONTROL_ADDR)
          control <= write_data[5:0];
        if (address == SETTLE_ADDR)
          settle_words <= write_data;
        if (threshold_hit)
          thresholds[5*threshold_index +: 5] <= write_data[4:0];
        if (address == POINTER_ADDR)
          pointer <= (write_data[5:0] < 6'(TABLE_ENTRIES)) ? write_data[5:0] : '0;
        if (address == TABLE_ADDR) begin
          shift_table[8*pointer +: 8] <= write_data[7:0];
          pointer <= (pointer == 6'(TABLE_ENTRIES - 1)) ? '0 : pointer + 6'd1;
        end
        if (address == ADAPT_ADDR)
          adapt_words <= write_data;
        if (address == LOCK_ADDR)
          lock_timeout <= write_data;
        if (address == TIMEOUT_ADDR)
          stage_timeout <= write_data;
        if (address == TOP_ADDR)
          sweep_top <= write_data[5:0];
      end

      if (trim_load) begin
        trim       <= trim_value;
        ramp_range <= ramp_range_value;
      end
      if (delay_load)
        delay_target <= delay_value;
      if (thresholds_load)
        thresholds <= thresholds_value;
    end
  end

  // READS
  always_comb begin
    read_data = '0;
    if (trim_hit)
      read_data[4:0] = trim[5*lane_index +: 5];
    else if (range_hit)
      read_data[1:0] = ramp_range[2*lane_index +: 2];
    else if (threshold_hit)
      read_data[4:0] = thresholds[5*threshold_index +: 5];
    else begin
      case (address)
        DELAY_ADDR:     read_data[5:0]  = delay_target;
        CONTROL_ADDR:   read_data[5:0]  = control;
        STATUS_ADDR:    read_data[8:0]  = status;
        DELAY_NOW_ADDR: read_data[5:0]  = delay_now;
        DETAIL_ADDR:    read_data[7:0]  = detail;
        EYE_ADDR:       read_data[12:0] = eye;
        ERRORS_ADDR:    read_data       = error_count;
        SETTLE_ADDR:    read_data       = settle_words;
        POINTER_ADDR:   read_data[5:0]  = pointer;
        TABLE_ADDR:     read_data[7:0]  = shift_table[8*pointer +: 8];
        ADAPT_ADDR:     read_data       = adapt_words;
        LOCK_ADDR:      read_data       = lock_timeout;
        TIMEOUT_ADDR:   read_data       = stage_timeout;
        TOP_ADDR:       read_data[5:0]  = sweep_top;
        default:        ;
      endcase
    end
  end

endmodule

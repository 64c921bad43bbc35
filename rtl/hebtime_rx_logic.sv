// Receiver logic: bank capture, loop-unrolled DFE and register block.
module hebtime_rx_logic (
  input  logic        clk_capture,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [27:0] bank_a,
  input  logic [27:0] bank_b,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [19:0] trim,
  output logic [7:0]  ramp_range,    // sub-lane k at [2k +: 2]
  output logic [5:0]  delay,
  output logic [1:0]  level_shift,   // bit 0 lvl_up, bit 1 lvl_dn
  output logic        cal_en,
  output logic [15:0] data,
  output logic        data_valid,
  output logic [7:0]  status
);

  // Word clocks from a word of real bank data to its decisions at data.
  localparam int PIPELINE_WORDS = 5;

  localparam logic [2:0] STATE_IDLE    = 3'd0;
  localparam logic [2:0] STATE_MISSION = 3'd4;

  // RESETS
  logic rst_capture_n, rst_word_n;

  reset_sync capture_reset (
    .clk        (clk_capture),
    .rst_n      (rst_n),
    .rst_sync_n (rst_capture_n)
  );

  reset_sync word_reset (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .rst_sync_n (rst_word_n)
  );

  // CAPTURE
  logic [47:0] codes;

  bank_capture capture (
    .clk_capture   (clk_capture),
    .clk_word      (clk_word),
    .rst_capture_n (rst_capture_n),
    .rst_word_n    (rst_word_n),
    .bank_a        (bank_a),
    .bank_b        (bank_b),
    .codes         (codes)
  );

  // DFE
  logic [79:0] thresholds;

  dfe_unrolled dfe (
    .clk        (clk_word),
    .rst_n      (rst_word_n),
    .codes      (codes),
    .thresholds (thresholds),
    .decisions  (data)
  );

  // REGISTERS
  logic [5:0] delay_target;
  logic [3:0] control;
  logic       mission;

  register_block registers (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .address      (reg_addr),
    .write_data   (reg_wdata),
    .write_enable (reg_we),
    .read_data    (reg_rdata),
    .status       (status),
    .delay_now    (delay),
    .trim         (trim),
    .ramp_range   (ramp_range),
    .delay_target (delay_target),
    .thresholds   (thresholds),
    .control      (control)
  );

  assign mission     = control[0];
  assign cal_en      = control[1];
  assign level_shift = control[3:2];

  delay_stepper delay_walk (
    .clk    (clk_word),
    .rst_n  (rst_word_n),
    .target (delay_target),
    .code   (delay)
  );

  // PIPELINE FILL
  // The fill count starts once clk_capture has released its own reset, so
  // that words built from reset banks are never marked valid.
  logic       capture_running;
  logic [2:0] fill;
  logic       filled;

  reset_sync capture_seen (
    .clk        (clk_word),
    .rst_n      (rst_capture_n),
    .rst_sync_n (capture_running)
  );

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n)
      fill <= '0;
    else if (capture_running && !filled)
      fill <= fill + 3'd1;
  end

  assign filled     = fill == 3'(PIPELINE_WORDS);
  assign data_valid = mission && filled;

  // STATUS
  // Without a training sequencer the state is idle or mission, and lock,
  // calibration failure and time-out read zero.
  assign status = {1'b0, data_valid, 1'b0, 1'b0, 1'b0,
                   mission ? STATE_MISSION : STATE_IDLE};

endmodule

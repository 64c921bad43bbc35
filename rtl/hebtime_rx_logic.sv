// Receiver logic: bank capture, loop-unrolled DFE, PRBS check, training and registers.
module hebtime_rx_logic (
  input  logic        clk_capture,
  input  logic        clk_word,
  input  logic        clk_reference,  // 100 MHz from the receive buffer, ahead of the delay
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
  output logic [8:0]  status
);

  // Word clocks from a word of real bank data to its decisions at data.
  localparam int PIPELINE_WORDS = 5;

  // Word clocks from the codes to their decisions at data.
  localparam int DFE_WORDS = 4;

  localparam logic [2:0] STAGE_MISSION = 3'd4;
  localparam logic [4:0] THRESHOLD_CENTRE = 5'd14;

  // RESETS
  logic rst_capture_n, rst_word_n, rst_reference_n;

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

  reset_sync reference_reset (
    .clk        (clk_reference),
    .rst_n      (rst_n),
    .rst_sync_n (rst_reference_n)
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
  logic [5:0]   delay_target, delay_word, sweep_top;
  logic [5:0]   control;
  logic [15:0]  settle_words, adapt_words, lock_timeout, stage_timeout;
  logic [447:0] shift_table;
  logic [7:0]   detail;
  logic [12:0]  eye;
  logic [15:0]  error_count;
  logic         error_count_clear;
  logic         trim_load, delay_load, thresholds_load;
  logic [19:0]  trim_found;
  logic [7:0]   ramp_range_found;
  logic [5:0]   delay_chosen, delay_value;
  logic [79:0]  thresholds_value, thresholds_adapted;

  register_block registers (
    .clk               (clk_word),
    .rst_n             (rst_word_n),
    .address           (reg_addr),
    .write_data        (reg_wdata),
    .write_enable      (reg_we),
    .read_data         (reg_rdata),
    .status            (status),
    .delay_now         (delay_word),
    .detail            (detail),
    .eye               (eye),
    .error_count       (error_count),
    .error_count_clear (error_count_clear),
    .trim_load         (trim_load),
    .trim_value        (trim_found),
    .ramp_range_value  (ramp_range_found),
    .delay_load        (delay_load),
    .delay_value       (delay_value),
    .thresholds_load   (thresholds_load),
    .thresholds_value  (thresholds_value),
    .trim              (trim),
    .ramp_range        (ramp_range),
    .delay_target      (delay_target),
    .thresholds        (thresholds),
    .control           (control),
    .settle_words      (settle_words),
    .adapt_words       (adapt_words),
    .lock_timeout      (lock_timeout),
    .stage_timeout     (stage_timeout),
    .sweep_top         (sweep_top),
    .shift_table       (shift_table)
  );

  // DELAY AND CLOCK WATCHDOG
  logic [5:0] delay_gray, override_code, restore_code;
  logic       override, watchdog_active, restore;

  delay_stepper delay_walk (
    .clk       (clk_word),
    .rst_n     (rst_word_n),
    .target    (delay_target),
    .load      (restore),
    .load_code (restore_code),
    .code      (delay_word),
    .code_gray (delay_gray)
  );

  clock_watchdog watchdog (
    .clk_reference   (clk_reference),
    .rst_reference_n (rst_reference_n),
    .clk_word        (clk_word),
    .rst_word_n      (rst_word_n),
    .code_gray       (delay_gray),
    .override        (override),
    .override_code   (override_code),
    .active          (watchdog_active),
    .restore         (restore),
    .restore_code    (restore_code)
  );

  // Both inputs hold the same code whenever override changes, and clk_delay
  // retimes the code on its own clock before it decodes it.
  assign delay = override ? override_code : delay_word;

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

  assign filled = fill == 3'(PIPELINE_WORDS);

  // PRBS
  // Control bit 5 feeds the checker from the local generator instead of
  // the DFE, as a loop-back test of the checker and the status path.
  logic [15:0] generated, checked;
  logic        locked, hold, sequencer_clear;
  logic [15:0] expected;
  logic [3:0]  expected_history;
  logic [4:0]  sync_errors;

  prbs_generator loop_source (
    .clk   (clk_word),
    .rst_n (rst_word_n),
    .word  (generated)
  );

  assign checked = control[5] ? generated : data;

  prbs_checker prbs_check (
    .clk              (clk_word),
    .rst_n            (rst_word_n),
    .enable           (filled),
    .data             (checked),
    .hold             (hold),
    .clear_count      (error_count_clear || sequencer_clear),
    .locked           (locked),
    .expected         (expected),
    .expected_history (expected_history),
    .sync_errors      (sync_errors),
    .error_count      (error_count)
  );

  // CALIBRATION
  logic       calibration_start, calibration_busy, calibration_done;
  logic [3:0] calibration_failed;

  offset_calibration calibration (
    .clk        (clk_word),
    .rst_n      (rst_word_n),
    .start      (calibration_start),
    .codes      (codes),
    .busy       (calibration_busy),
    .done       (calibration_done),
    .trim       (trim_found),
    .ramp_range (ramp_range_found),
    .failed     (calibration_failed)
  );

  assign trim_load = calibration_busy || calibration_done;

  // PHASE SWEEP
  logic       sweep_start, sweep_busy, sweep_done, no_eye;
  logic [5:0] eye_start;
  logic [6:0] eye_length;

  phase_sweep sweep (
    .clk          (clk_word),
    .rst_n        (rst_word_n),
    .start        (sweep_start),
    .delay_now    (delay_word),
    .top          (sweep_top),
    .restore      (restore),
    .restore_code (restore_code),
    .sync_errors  (sync_errors),
    .busy         (sweep_busy),
    .done         (sweep_done),
    .delay_target (delay_chosen),
    .no_eye       (no_eye),
    .eye_start    (eye_start),
    .eye_length   (eye_length)
  );

  assign delay_load  = sweep_busy || restore;
  assign delay_value = restore ? restore_code : delay_chosen;
  assign eye        = {eye_length, eye_start};

  // THRESHOLD ADAPTATION
  logic adaptation_start, adapt_one, adapt_zero, adapt_fine;

  threshold_adaptation #(
    .CODE_DELAY (DFE_WORDS)
  ) adaptation (
    .clk              (clk_word),
    .rst_n            (rst_word_n),
    .start            (adaptation_start),
    .adapt_one        (adapt_one),
    .adapt_zero       (adapt_zero),
    .fine             (adapt_fine),
    .codes            (codes),
    .expected         (expected),
    .expected_history (expected_history),
    .ramp_range       (ramp_range),
    .shift_table      (shift_table),
    .thresholds       (thresholds_adapted)
  );

  // SEQUENCER
  logic       sequencer_cal_en, thresholds_centre, thresholds_follow;
  logic [1:0] sequencer_level_shift;
  logic [2:0] stage, timeout_stage;
  logic       busy, training_mission, failed, timed_out, clock_lost;

  training_sequencer sequencer (
    .clk                (clk_word),
    .rst_n              (rst_word_n),
    .train              (control[4]),
    .bypass             (control[0]),
    .settle_words       (settle_words),
    .adapt_words        (adapt_words),
    .lock_timeout       (lock_timeout),
    .stage_timeout      (stage_timeout),
    .calibration_done   (calibration_done),
    .calibration_failed (calibration_failed),
    .sweep_done         (sweep_done),
    .locked             (locked),
    .clock_restored     (restore),
    .calibration_start  (calibration_start),
    .sweep_start        (sweep_start),
    .adaptation_start   (adaptation_start),
    .adapt_one          (adapt_one),
    .adapt_zero         (adapt_zero),
    .adapt_fine         (adapt_fine),
    .cal_en             (sequencer_cal_en),
    .level_shift        (sequencer_level_shift),
    .hold               (hold),
    .thresholds_centre  (thresholds_centre),
    .thresholds_follow  (thresholds_follow),
    .clear_count        (sequencer_clear),
    .stage              (stage),
    .busy               (busy),
    .mission            (training_mission),
    .failed             (failed),
    .timed_out          (timed_out),
    .clock_lost         (clock_lost),
    .timeout_stage      (timeout_stage)
  );

  assign thresholds_load  = thresholds_centre || thresholds_follow;
  assign thresholds_value = thresholds_centre ? {16{THRESHOLD_CENTRE}} : thresholds_adapted;

  // OUTPUTS
  assign cal_en      = control[1] || sequencer_cal_en;
  assign level_shift = control[3:2] | sequencer_level_shift;
  assign data_valid  = (control[0] || training_mission) && filled;

  // STATUS
  assign status = {clock_lost || watchdog_active, busy, data_valid, timed_out, failed, locked,
                   control[0] ? STAGE_MISSION : stage};
  assign detail = {timeout_stage, no_eye, calibration_failed};

endmodule

// Training sequence from calibration through phase sweep and threshold adaptation to mission.
module training_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        train,
  input  logic        bypass,
  input  logic [15:0] settle_words,
  input  logic [15:0] adapt_words,
  input  logic [15:0] lock_timeout,
  input  logic [15:0] stage_timeout,
  input  logic        calibration_done,
  input  logic [3:0]  calibration_failed,
  input  logic        sweep_done,
  input  logic        locked,
  input  logic        clock_restored,   // the clock watchdog returned the delay code
  output logic        calibration_start,
  output logic        sweep_start,
  output logic        adaptation_start,
  output logic        adapt_one,
  output logic        adapt_zero,
  output logic        adapt_fine,
  output logic        cal_en,
  output logic [1:0]  level_shift,    // bit 0 lvl_up, bit 1 lvl_dn
  output logic        hold,
  output logic        thresholds_centre,
  output logic        thresholds_follow,
  output logic        clear_count,
  output logic [2:0]  stage,
  output logic        busy,
  output logic        mission,
  output logic        failed,
  output logic        timed_out,
  output logic        clock_lost,
  output logic [2:0]  timeout_stage
);

  // Words from a level-shift change to the first word of shifted codes at
  // the checker, on top of the settle count.
  localparam logic [15:0] PIPE_WORDS = 16'd9;

  localparam logic [2:0] STAGE_IDLE        = 3'd0;
  localparam logic [2:0] STAGE_CALIBRATION = 3'd1;
  localparam logic [2:0] STAGE_SWEEP       = 3'd2;
  localparam logic [2:0] STAGE_ADAPTATION  = 3'd3;
  localparam logic [2:0] STAGE_MISSION     = 3'd4;

  typedef enum logic [3:0] {
    IDLE,
    START,
    CAL_ENTER,
    CAL_RUN,
    CAL_LEAVE,
    SWEEP,
    LOCK,
    UP_SETTLE,
    UP,
    DOWN_SETTLE,
    DOWN,
    LEAVE,
    MISSION,
    HALT
  } state_t;

  state_t      state, next;
  logic [15:0] words;                // words in this state
  logic [15:0] stage_words;          // words in this stage
  logic [2:0]  stage_before;
  logic        wait_over, settle_over, lock_over, stage_over;

  // STAGE
  always_comb begin
    case (state)
      START, CAL_ENTER, CAL_RUN, CAL_LEAVE:        stage = STAGE_CALIBRATION;
      SWEEP, LOCK:                                 stage = STAGE_SWEEP;
      UP_SETTLE, UP, DOWN_SETTLE, DOWN, LEAVE:     stage = STAGE_ADAPTATION;
      MISSION:                                     stage = STAGE_MISSION;
      default:                                     stage = STAGE_IDLE;
    endcase
  end

  assign settle_over = words + 16'd1 >= settle_words;
  assign wait_over   = words + 16'd1 >= settle_words + PIPE_WORDS;
  assign lock_over   = words + 16'd1 >= lock_timeout;
  assign stage_over  = stage_words + 16'd1 >= stage_timeout;

  // NEXT STATE
  always_comb begin
    next = state;
    case (state)
      IDLE:        if (train && !bypass) next = START;
      START:       next = CAL_ENTER;
      CAL_ENTER:   if (settle_over) next = CAL_RUN;
      CAL_RUN:     if (calibration_done) next = CAL_LEAVE;
      CAL_LEAVE:   if (settle_over) next = SWEEP;
      SWEEP:       if (sweep_done) next = LOCK;
      LOCK:        if (locked) next = UP_SETTLE;
                   else if (lock_over) next = HALT;
      UP_SETTLE:   if (wait_over) next = UP;
      UP:          if (words + 16'd1 >= adapt_words) next = DOWN_SETTLE;
      DOWN_SETTLE: if (wait_over) next = DOWN;
      DOWN:        if (words + 16'd1 >= adapt_words) next = LEAVE;
      LEAVE:       if (wait_over) next = MISSION;
      default:     ;
    endcase

    if (state != IDLE && state != HALT && state != MISSION && stage_over)
      next = HALT;
    if (state != IDLE && (!train || bypass))
      next = IDLE;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      words         <= '0;
      stage_words   <= '0;
      stage_before  <= STAGE_IDLE;
      failed        <= 1'b0;
      timed_out     <= 1'b0;
      clock_lost    <= 1'b0;
      timeout_stage <= STAGE_IDLE;
    end else begin
      state        <= next;
      stage_before <= stage;
      words        <= (next != state) ? '0 : words + 16'd1;
      stage_words  <= (stage != stage_before) ? 16'd1 : stage_words + 16'd1;

      if (state == IDLE && next == START) begin
        failed        <= 1'b0;
        timed_out     <= 1'b0;
        clock_lost    <= 1'b0;
        timeout_stage <= STAGE_IDLE;
      end
      if (clock_restored)
        clock_lost <= 1'b1;
      if (state == CAL_RUN && calibration_done)
        failed <= calibration_failed != 4'd0;
      if (next == HALT && state != HALT && train && !bypass) begin
        timed_out     <= 1'b1;
        timeout_stage <= stage;
      end
    end
  end

  // CONTROLS
  assign calibration_start = state == CAL_ENTER && next == CAL_RUN;
  assign sweep_start       = state == CAL_LEAVE && next == SWEEP;
  assign adaptation_start  = state == LOCK && next == UP_SETTLE;
  assign adapt_one         = state == UP;
  assign adapt_zero        = state == DOWN;
  assign adapt_fine        = words >= adapt_words >> 1;
  assign cal_en            = state == CAL_ENTER || state == CAL_RUN;
  assign level_shift       = {state == DOWN_SETTLE || state == DOWN, state == UP_SETTLE || state == UP};
  assign hold              = stage == STAGE_ADAPTATION;
  assign thresholds_centre = state == START;
  assign thresholds_follow = stage == STAGE_ADAPTATION;
  assign clear_count       = state == LEAVE && next == MISSION;
  assign busy              = stage != STAGE_IDLE && stage != STAGE_MISSION;
  assign mission           = state == MISSION;

endmodule

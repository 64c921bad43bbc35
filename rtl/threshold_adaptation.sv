// Sign-sign tracking of the ones' and zeros' levels of each history under the level shifts.
module threshold_adaptation #(
  parameter int CODE_DELAY = 4       // words from codes to the decisions at the checker
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         adapt_one,     // lvl_up codes at the checker, track the ones
  input  logic         adapt_zero,    // lvl_dn codes at the checker, track the zeros
  input  logic [47:0]  codes,         // from capture, CODE_DELAY words ahead of expected
  input  logic [15:0]  expected,      // bit 0 oldest
  input  logic [3:0]   expected_history,
  input  logic [7:0]   ramp_range,
  input  logic [447:0] shift_table,   // entry 14r + 7s + k at [8i +: 8], signed
  output logic [79:0]  thresholds     // history h at [5h +: 5]
);

  // Levels and centres are in unshifted quarter codes, where code c of the
  // unshifted curve is centred on 4c and its upper boundary sits at 4c + 2.
  localparam int W = 10;

  // ALIGNMENT WITH THE CHECKER
  logic [47:0] code_pipe [CODE_DELAY];
  logic [47:0] aligned;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int d = 0; d < CODE_DELAY; d++)
        code_pipe[d] <= '0;
    end else begin
      code_pipe[0] <= codes;
      for (int d = 1; d < CODE_DELAY; d++)
        code_pipe[d] <= code_pipe[d - 1];
    end
  end

  assign aligned = code_pipe[CODE_DELAY - 1];

  // SHIFTED CODE CENTRES
  // Code c under a shift lies between that shift's boundaries c - 1 and c.
  // The end codes are taken half a step beyond their only boundary.
  function automatic logic signed [W-1:0] boundary(input logic [447:0] table_bits,
                                                   input logic [1:0] range_code,
                                                   input logic shift, input int k);
    return W'($signed(table_bits[8*(14*int'(range_code) + 7*int'(shift) + k) +: 8]));
  endfunction

  function automatic logic signed [W-1:0] centre(input logic [447:0] table_bits,
                                                 input logic [1:0] range_code,
                                                 input logic shift, input logic [2:0] code);
    logic signed [W-1:0] low, high;
    if (code == 3'd0) begin
      low  = boundary(table_bits, range_code, shift, 0);
      high = boundary(table_bits, range_code, shift, 1);
      return (3 * low - high) >>> 1;
    end else if (code == 3'd7) begin
      low  = boundary(table_bits, range_code, shift, 5);
      high = boundary(table_bits, range_code, shift, 6);
      return (3 * high - low) >>> 1;
    end else begin
      low  = boundary(table_bits, range_code, shift, int'(code) - 1);
      high = boundary(table_bits, range_code, shift, int'(code));
      return (low + high) >>> 1;
    end
  endfunction

  // Centres of each sub-lane's codes under the shift in use, a word behind
  // the shift, which is well inside the settle wait.
  logic signed [W-1:0] centres [4][8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++)
        for (int c = 0; c < 8; c++)
          centres[k][c] <= '0;
    end else begin
      for (int k = 0; k < 4; k++)
        for (int c = 0; c < 8; c++)
          centres[k][c] <= centre(shift_table, ramp_range[2*k +: 2], adapt_zero, 3'(c));
    end
  end

  // VOTES
  logic signed [W-1:0] level_one  [16];
  logic signed [W-1:0] level_zero [16];
  logic [19:0]         history_stream;
  logic [3:0]          history    [16];
  logic signed [W-1:0] sample     [16];
  logic signed [W-1:0] level      [16];
  logic signed [1:0]   vote       [16];
  logic signed [5:0]   total      [16];

  assign history_stream = {expected, expected_history};

  always_comb begin
    for (int j = 0; j < 16; j++) begin
      history[j] = history_stream[j +: 4];
      sample[j]  = centres[j % 4][aligned[3*j +: 3]];
      level[j]   = adapt_zero ? level_zero[history[j]] : level_one[history[j]];
      vote[j]    = 2'sd0;
      if ((adapt_one && expected[j]) || (adapt_zero && !expected[j])) begin
        if (sample[j] > level[j])
          vote[j] = 2'sd1;
        else if (sample[j] < level[j])
          vote[j] = -2'sd1;
      end
    end

    for (int h = 0; h < 16; h++) begin
      total[h] = '0;
      for (int j = 0; j < 16; j++)
        if (history[j] == 4'(h))
          total[h] = total[h] + 6'(vote[j]);
    end
  end

  // LEVELS
  // Both levels start on the shifted sign boundary of sub-lane 0's range,
  // which is where the ones or zeros sit when the ISI is zero.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int h = 0; h < 16; h++) begin
        level_one[h]  <= W'(46);
        level_zero[h] <= W'(-18);
      end
    end else if (start) begin
      for (int h = 0; h < 16; h++) begin
        level_one[h]  <= boundary(shift_table, ramp_range[1:0], 1'b0, 3);
        level_zero[h] <= boundary(shift_table, ramp_range[1:0], 1'b1, 3);
      end
    end else begin
      for (int h = 0; h < 16; h++) begin
        if (adapt_one)
          level_one[h] <= level_one[h] + W'(total[h]);
        if (adapt_zero)
          level_zero[h] <= level_zero[h] + W'(total[h]);
      end
    end
  end

  // THRESHOLDS
  // The mean of the two levels, rounded and clamped to the DFE's range.
  always_comb begin
    for (int h = 0; h < 16; h++) begin
      logic signed [W:0] middle;
      middle = ((W+1)'(level_one[h]) + (W+1)'(level_zero[h]) + (W+1)'(1)) >>> 1;
      if (middle < 0)
        thresholds[5*h +: 5] = 5'd0;
      else if (middle > 31)
        thresholds[5*h +: 5] = 5'd31;
      else
        thresholds[5*h +: 5] = 5'(middle);
    end
  end

endmodule

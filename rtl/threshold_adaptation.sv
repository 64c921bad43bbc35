// Sign-sign tracking of the ones' and zeros' levels of each history under the level shifts.
module threshold_adaptation #(
  parameter int CODE_DELAY = 4       // words from codes to the decisions at the checker
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         start,
  input  logic         adapt_one,     // lvl_up codes at the checker, track the ones
  input  logic         adapt_zero,    // lvl_dn codes at the checker, track the zeros
  input  logic         fine,          // steps of a sixteenth of a code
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
  localparam int F = 2;              // fraction bits of a level
  localparam int L = W + F;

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
  // An end code only bounds its input, so it is taken on its one boundary
  // and a level whose samples all fall there parks on that boundary.
  function automatic logic [55:0] row_of(input logic [447:0] table_bits, input logic [1:0] range_code,
                                         input logic shift);
    case ({range_code, shift})
      3'd0:    return table_bits[0   +: 56];
      3'd1:    return table_bits[56  +: 56];
      3'd2:    return table_bits[112 +: 56];
      3'd3:    return table_bits[168 +: 56];
      3'd4:    return table_bits[224 +: 56];
      3'd5:    return table_bits[280 +: 56];
      3'd6:    return table_bits[336 +: 56];
      default: return table_bits[392 +: 56];
    endcase
  endfunction

  function automatic logic signed [W-1:0] boundary(input logic [55:0] row, input int k);
    return W'($signed(row[8*k +: 8]));
  endfunction

  function automatic logic signed [W-1:0] centre(input logic [55:0] row, input int c);
    if (c == 0)
      return boundary(row, 0);
    else if (c == 7)
      return boundary(row, 6);
    else
      return (boundary(row, c - 1) + boundary(row, c)) >>> 1;
  endfunction

  // Centres of each sub-lane's codes under the shift in use, a word behind
  // the shift, which is well inside the settle wait.
  logic [55:0]         row [4];
  logic signed [W-1:0] centres [4][8];

  always_comb begin
    for (int k = 0; k < 4; k++)
      row[k] = row_of(shift_table, ramp_range[2*k +: 2], adapt_zero);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++)
        for (int c = 0; c < 8; c++)
          centres[k][c] <= '0;
    end else begin
      for (int k = 0; k < 4; k++)
        for (int c = 0; c < 8; c++)
          centres[k][c] <= centre(row[k], c);
    end
  end

  // VOTES
  // Four bits of each word vote, one from each sub-lane, and the group of
  // four moves on every word. Voting with all sixteen would need four times
  // the level selects and comparators for a faster but no closer result.
  logic [1:0]          group;
  logic signed [L-1:0] level_one  [16];
  logic signed [L-1:0] level_zero [16];
  logic [18:0]         history_stream;
  logic [11:0]         group_codes;
  logic [3:0]          group_bits;
  logic [6:0]          group_history;
  logic [3:0]          history    [4];
  logic [2:0]          code       [4];
  logic                bit_value  [4];
  logic signed [W-1:0] sample     [4];
  logic signed [L-1:0] level      [4];
  logic signed [1:0]   vote       [4];
  logic signed [3:0]   total      [16];

  assign history_stream = {expected[14:0], expected_history};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      group <= '0;
    else
      group <= group + 2'd1;
  end

  always_comb begin
    case (group)
      2'd0: begin
        group_codes   = aligned[11:0];
        group_bits    = expected[3:0];
        group_history = history_stream[6:0];
      end
      2'd1: begin
        group_codes   = aligned[23:12];
        group_bits    = expected[7:4];
        group_history = history_stream[10:4];
      end
      2'd2: begin
        group_codes   = aligned[35:24];
        group_bits    = expected[11:8];
        group_history = history_stream[14:8];
      end
      default: begin
        group_codes   = aligned[47:36];
        group_bits    = expected[15:12];
        group_history = history_stream[18:12];
      end
    endcase

    for (int k = 0; k < 4; k++) begin
      history[k]   = group_history[k +: 4];
      code[k]      = group_codes[3*k +: 3];
      bit_value[k] = group_bits[k];
      sample[k]    = centres[k][code[k]];
      level[k]     = adapt_zero ? level_zero[history[k]] : level_one[history[k]];
      vote[k]      = 2'sd0;
      if ((adapt_one && bit_value[k]) || (adapt_zero && !bit_value[k])) begin
        if ((L'(sample[k]) <<< F) > level[k])
          vote[k] = 2'sd1;
        else if ((L'(sample[k]) <<< F) < level[k])
          vote[k] = -2'sd1;
      end
    end

    for (int h = 0; h < 16; h++) begin
      total[h] = '0;
      for (int k = 0; k < 4; k++)
        if (history[k] == 4'(h))
          total[h] = total[h] + 4'(vote[k]);
    end
  end

  // LEVELS
  // Both levels start on the shifted sign boundary of sub-lane 0's range,
  // which is where the ones or zeros sit when the ISI is zero. Steps are a
  // quarter code until fine is set and a sixteenth of a code after, so the
  // levels first travel and then stop dithering by a whole step.
  logic signed [L-1:0] step [16];
  logic signed [L-1:0] one_end;      // top boundary under lvl_up
  logic signed [L-1:0] zero_end;     // bottom boundary under lvl_dn

  always_comb begin
    for (int h = 0; h < 16; h++)
      step[h] = fine ? L'(total[h]) : L'(total[h]) <<< F;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      one_end  <= L'(58) <<< F;
      zero_end <= L'(-30) <<< F;
      for (int h = 0; h < 16; h++) begin
        level_one[h]  <= L'(46) <<< F;
        level_zero[h] <= L'(-18) <<< F;
      end
    end else if (start) begin
      one_end  <= L'(boundary(row_of(shift_table, ramp_range[1:0], 1'b0), 6)) <<< F;
      zero_end <= L'(boundary(row_of(shift_table, ramp_range[1:0], 1'b1), 0)) <<< F;
      for (int h = 0; h < 16; h++) begin
        level_one[h]  <= L'(boundary(row_of(shift_table, ramp_range[1:0], 1'b0), 3)) <<< F;
        level_zero[h] <= L'(boundary(row_of(shift_table, ramp_range[1:0], 1'b1), 3)) <<< F;
      end
    end else begin
      for (int h = 0; h < 16; h++) begin
        if (adapt_one)
          level_one[h] <= level_one[h] + step[h];
        if (adapt_zero)
          level_zero[h] <= level_zero[h] + step[h];
      end
    end
  end

  // THRESHOLDS
  // A level parked on its far end boundary is only a bound, because the
  // shift did not reach that polarity. When the mirror of the complementary
  // history's other level about the trimmed zero (quarter code 14) lies
  // further out, it is used instead. The mean is truncated, because code
  // boundary k serves every threshold from 4k to 4k + 3.
  localparam logic signed [L-1:0] TWICE_ZERO = L'(28) <<< F;
  localparam logic signed [L-1:0] PARK_MARGIN = L'(2);   // half a quarter code

  logic signed [L-1:0] one_used  [16];
  logic signed [L-1:0] zero_used [16];

  always_comb begin
    for (int h = 0; h < 16; h++) begin
      logic signed [L-1:0] one_mirror, zero_mirror;
      logic signed [L:0]   middle;
      one_mirror   = TWICE_ZERO - level_zero[15 - h];
      zero_mirror  = TWICE_ZERO - level_one[15 - h];
      one_used[h]  = level_one[h];
      zero_used[h] = level_zero[h];
      if (level_one[h] > one_end - PARK_MARGIN && one_mirror > level_one[h])
        one_used[h] = one_mirror;
      if (level_zero[h] < zero_end + PARK_MARGIN && zero_mirror < level_zero[h])
        zero_used[h] = zero_mirror;

      middle = ((L+1)'(one_used[h]) + (L+1)'(zero_used[h])) >>> (F + 1);
      if (middle < 0)
        thresholds[5*h +: 5] = 5'd0;
      else if (middle > 31)
        thresholds[5*h +: 5] = 5'd31;
      else
        thresholds[5*h +: 5] = 5'(middle);
    end
  end

endmodule

// Loop-unrolled DFE with sixteen history thresholds, closed once per word.
module dfe_unrolled (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [47:0] codes,         // code of word bit j at [3j +: 3]
  input  logic [79:0] thresholds,    // threshold of history h at [5h +: 5]
  output logic [15:0] decisions      // bit 0 oldest
);

  // A history h is {d[n-1], d[n-2], d[n-3], d[n-4]}, so h[3] is the newest
  // decision. A threshold is in quarter codes and a bit decides 1 when
  // 4 x code > threshold. The first bit of a word takes as history the
  // previous word's decisions[15:12] read as a number.
  //
  // The word is split into four groups of four bits. Each group's decisions
  // depend only on the four decisions before it, so a group is a table of
  // sixteen four-bit entries indexed by that entry history. Tables are
  // chained two at a time in the pipeline, and the last stage holds the
  // word for every possible previous decisions[15:12].

  // Table entry e of a flat table of sixteen four-bit entries.
  function automatic logic [3:0] entry_of(input logic [63:0] table_bits,
                                          input logic [3:0]  e);
    return table_bits[4*e +: 4];
  endfunction

  // Table of one group followed by the next one.
  function automatic logic [63:0] compose(input logic [63:0] first_table,
                                          input logic [63:0] second_table);
    for (int e = 0; e < 16; e++)
      compose[4*e +: 4] = entry_of(second_table, entry_of(first_table, 4'(e)));
  endfunction

  // COMPARE
  logic [255:0] above;               // code j above threshold h at [16j + h]

  for (genvar j = 0; j < 16; j++) begin : g_bit
    for (genvar h = 0; h < 16; h++) begin : g_history
      assign above[16*j + h] = {codes[3*j +: 3], 2'b00} > thresholds[5*h +: 5];
    end
  end

  // GROUP TABLES
  logic [255:0] group_comb;          // group g, entry e at [64g + 4e +: 4]
  logic [255:0] group_table;

  for (genvar g = 0; g < 4; g++) begin : g_group
    for (genvar e = 0; e < 16; e++) begin : g_entry
      localparam logic [3:0] ENTRY = 4'(e);
      logic [15:0] above0, above1, above2, above3;
      logic d0, d1, d2, d3;

      assign above0 = above[16*(4*g)     +: 16];
      assign above1 = above[16*(4*g + 1) +: 16];
      assign above2 = above[16*(4*g + 2) +: 16];
      assign above3 = above[16*(4*g + 3) +: 16];

      assign d0 = above0[ENTRY];
      assign d1 = above1[{d0, ENTRY[3:1]}];
      assign d2 = above2[{d1, d0, ENTRY[3:2]}];
      assign d3 = above3[{d2, d1, d0, ENTRY[3]}];

      assign group_comb[64*g + 4*e +: 4] = {d3, d2, d1, d0};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      group_table <= '0;
    else
      group_table <= group_comb;
  end

  // PAIRS OF GROUPS
  logic [63:0] first, first_two, third, last_two;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first     <= '0;
      first_two <= '0;
      third     <= '0;
      last_two  <= '0;
    end else begin
      first     <= group_table[63:0];
      first_two <= compose(group_table[63:0], group_table[127:64]);
      third     <= group_table[191:128];
      last_two  <= compose(group_table[191:128], group_table[255:192]);
    end
  end

  // CANDIDATE WORDS
  logic [255:0] candidate_comb;      // word for previous decisions[15:12] = p at [16p +: 16]
  logic [255:0] candidate;

  for (genvar p = 0; p < 16; p++) begin : g_candidate
    logic [3:0] middle;

    assign middle = first_two[4*p +: 4];
    assign candidate_comb[16*p +: 16] = {entry_of(last_two, middle),
                                         entry_of(third, middle),
                                         middle, first[4*p +: 4]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      candidate <= '0;
    else
      candidate <= candidate_comb;
  end

  // LOOP
  // Only this 16:1 select is inside the decision feedback loop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      decisions <= '0;
    else
      decisions <= candidate[16*decisions[15:12] +: 16];
  end

endmodule

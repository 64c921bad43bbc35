  // PORTS OF THE LOGIC
  // rst_n starts unknown, so that its first assertion is an edge.
  logic        clk_capture = 1'b0;
  logic        clk_word = 1'b0;
  logic        clk_reference = 1'b0;
  logic        rst_n;
  logic [27:0] bank_a = '0;
  logic [27:0] bank_b = '0;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [19:0] trim;
  logic [7:0]  ramp_range;
  logic [5:0]  delay;
  logic [1:0]  level_shift;
  logic        cal_en;
  logic [15:0] data;
  logic        data_valid;
  logic [8:0]  status;

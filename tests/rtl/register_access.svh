  // REGISTER ACCESS
  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk_word);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk_word);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

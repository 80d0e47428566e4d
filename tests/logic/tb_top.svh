  logic       clk = 1'b0;
  logic       rst_n;
  logic       wr_en = 1'b0;
  logic [3:0] wr_addr = 4'd0;
  logic [7:0] wr_data = 8'd0;
  logic [6:0] tdc_phase = 7'b0101010;
  logic [3:0] tdc_count = 4'd0;
  logic       tdc_sign = 1'b1;
  logic       tdc_open = 1'b0;
  logic       tdc_swap;
  logic [9:0] dac_code;
  logic [3:0] band;
  logic [1:0] div_sel;
  logic       div_restart;
  logic       lock;
  logic       error;
  logic [1:0] error_code;

  always #(PERIOD / 2) clk = ~clk;

  rovic_logic dut (.*);

  task automatic write_register(input int address, input int data);
    @(negedge clk);
    wr_en   = 1'b1;
    wr_addr = 4'(address);
    wr_data = 8'(data);
    @(posedge clk);
    #1 wr_en = 1'b0;
  endtask

  // rst_n starts unknown so that its fall is an edge for the flops
  task automatic start_reset();
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
  endtask

  // word for the gate of this cycle, presented ahead of the falling edge
  task automatic present(input int code, input bit sign);
    {tdc_count, tdc_phase} = tdc_word(code);
    tdc_sign = sign;
    tdc_open = 1'b0;
  endtask

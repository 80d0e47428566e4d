`timescale 1ps/1ps

module rovic_cosim #(
  parameter int NDIV     = 16,
  parameter int BAND     = 8,
  parameter int CODE     = 512,
  parameter int GAINMUL  = 64,
  parameter int GAIN     = 32,
  parameter int SETPOINT = 8,
  parameter bit TRACK    = 1,
  parameter int SETUP_PS = 50,
  parameter int OUTPUT_PS = 80
) (
  input  logic [13:0] in_v,
  output logic [21:0] out_v
);

  logic       setup_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       wr_en = 1'b0;
  logic [3:0] wr_addr = 4'd0;
  logic [7:0] wr_data = 8'd0;

  logic       tdc_swap;
  logic [9:0] dac_code;
  logic [3:0] band;
  logic [1:0] div_sel;
  logic       div_restart;
  logic       lock;
  logic       error;
  logic [1:0] error_code;

  rovic_logic logic_core (
    .clk         (in_v[13] | setup_clk),
    .rst_n       (rst_n),
    .wr_en       (wr_en),
    .wr_addr     (wr_addr),
    .wr_data     (wr_data),
    .tdc_phase   (in_v[6:0]),
    .tdc_count   (in_v[10:7]),
    .tdc_sign    (in_v[11]),
    .tdc_open    (in_v[12]),
    .tdc_swap    (tdc_swap),
    .dac_code    (dac_code),
    .band        (band),
    .div_sel     (div_sel),
    .div_restart (div_restart),
    .lock        (lock),
    .error       (error),
    .error_code  (error_code)
  );

  logic [21:0] outputs;

  always_comb outputs = {tdc_swap, div_restart, div_sel, band, dac_code, lock, error, error_code};

  // out_v is a variable rather than a net, because the cosimulation
  // value-change callback on a concatenated net missed most of its bit
  // changes. It lags the logic by the clock-to-output delay, except for the
  // reset state, which is shown at once so that the divider is held from the
  // start.
  always @(outputs)
    if ($time < OUTPUT_PS)
      out_v = outputs;
    else
      out_v <= #OUTPUT_PS outputs;

  task automatic pulse();
    #(SETUP_PS / 2) setup_clk = 1'b1;
    #(SETUP_PS / 2) setup_clk = 1'b0;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    wr_en   = 1'b1;
    wr_addr = address;
    wr_data = data;
    pulse();
  endtask

  // The reset falls after #0 so that the flops, already waiting, see an edge.
  initial begin
    #0 rst_n = 1'b0;
    #10 rst_n = 1'b1;
  end

  // Setup edges are ORed into the reference clock and must end before the
  // first reference edge at 1 ns. That edge is the one after the CTRL write,
  // so the sequencer starts and releases the divider on a reference edge.
  initial begin
    repeat (2) pulse();
    write_register(4'd1, 8'(NDIV));
    write_register(4'd2, 8'(BAND));
    write_register(4'd3, 8'(CODE % 256));
    write_register(4'd4, 8'(CODE / 256));
    write_register(4'd8, 8'(GAINMUL));
    write_register(4'd5, 8'(GAIN));
    write_register(4'd6, 8'(SETPOINT));
    write_register(4'd0, TRACK ? 8'b1001 : 8'b0001);
    wr_en = 1'b0;
  end

endmodule

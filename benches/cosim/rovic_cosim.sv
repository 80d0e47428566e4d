`timescale 1ps/1ps

module rovic_cosim #(
  parameter int NDIV     = 16,
  parameter int BAND     = 8,
  parameter int CODE     = 512,
  parameter int GAINMUL  = 64,
  parameter int SETPOINT = 8,
  parameter bit TRACK    = 1
) (
  input  logic [15:0] in_v,
  output logic [21:0] out_v
);

  // The deck drives reset and a burst of setup clock edges, and nothing here
  // waits on a delay, because the Icarus shim can't step back in time when
  // ngspice rejects a time step.
  logic       rst_n;
  logic       setup_clk;
  logic [3:0] setup_step;
  logic       wr_en;
  logic [3:0] wr_addr;
  logic [7:0] wr_data;

  logic       tdc_swap;
  logic [9:0] dac_code;
  logic [3:0] band;
  logic [1:0] div_sel;
  logic       div_restart;
  logic       lock;
  logic       error;
  logic [1:0] error_code;

  assign rst_n     = in_v[15];
  assign setup_clk = in_v[14];

  // in_v[12] is the gate's strobe, which stays low from the gate's first edge
  // until the word is latched, so a gate counts as open until then

  rovic_logic logic_core (
    .clk         (in_v[13] | setup_clk),
    .rst_n       (rst_n),
    .wr_en       (wr_en),
    .wr_addr     (wr_addr),
    .wr_data     (wr_data),
    .tdc_phase   (in_v[6:0]),
    .tdc_count   (in_v[10:7]),
    .tdc_sign    (in_v[11]),
    .tdc_open    (~in_v[12]),
    .tdc_swap    (tdc_swap),
    .dac_code    (dac_code),
    .band        (band),
    .div_sel     (div_sel),
    .div_restart (div_restart),
    .lock        (lock),
    .error       (error),
    .error_code  (error_code)
  );

  // write sequence, one register a setup edge after two for the reset
  // synchroniser, code first because the oscillator runs on it meanwhile;
  // GAIN keeps its reset value, as in the model
  always_ff @(negedge setup_clk or negedge rst_n)
    if (!rst_n)
      setup_step <= 4'd0;
    else if (setup_step != 4'd15)
      setup_step <= setup_step + 4'd1;

  always_comb begin
    wr_en = 1'b1;
    case (setup_step)
      4'd2:    {wr_addr, wr_data} = {4'd3, 8'(CODE % 256)};
      4'd3:    {wr_addr, wr_data} = {4'd4, 8'(CODE / 256)};
      4'd4:    {wr_addr, wr_data} = {4'd2, 8'(BAND)};
      4'd5:    {wr_addr, wr_data} = {4'd1, 8'(NDIV)};
      4'd6:    {wr_addr, wr_data} = {4'd8, 8'(GAINMUL)};
      4'd8:    {wr_addr, wr_data} = {4'd6, 8'(SETPOINT)};
      4'd9:    {wr_addr, wr_data} = {4'd0, TRACK ? 8'b1001 : 8'b0001};
      default: {wr_en, wr_addr, wr_data} = 13'd0;
    endcase
  end

  // progress in the ngspice log, which the loop bench follows
  int unsigned ref_cycles = 0;
  always @(posedge in_v[13]) begin
    ref_cycles = ref_cycles + 1;
    if (ref_cycles % 8 == 0) begin
      $display("progress: reference cycle %0d at %0d ns", ref_cycles, $time / 1000);
      $fflush;
    end
  end

  // a variable rather than a net, because the cosimulation value-change
  // callback on a concatenated net missed most of its bit changes
  always_comb out_v = {tdc_swap, div_restart, div_sel, band, dac_code, lock, error, error_code};

endmodule

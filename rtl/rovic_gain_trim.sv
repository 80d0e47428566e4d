`timescale 1ps/1ps

// Stub. It never reports done and passes the preset multiplier through.
/* verilator lint_off UNUSEDSIGNAL */
module rovic_gain_trim (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic signed [9:0] phase_error,
  input  logic [7:0]        preset_gain_mul,
  output logic              done,
  output logic              fail,
  output logic [7:0]        gain_mul
);
/* verilator lint_on UNUSEDSIGNAL */

  assign done = 1'b0;
  assign fail = 1'b0;
  assign gain_mul = preset_gain_mul;

endmodule

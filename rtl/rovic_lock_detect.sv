`timescale 1ps/1ps

// Stub. Lock is never declared.
/* verilator lint_off UNUSEDSIGNAL */
module rovic_lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [9:0] phase_error,
  input  logic [7:0]        window,
  output logic              lock
);
/* verilator lint_on UNUSEDSIGNAL */

  assign lock = 1'b0;

endmodule

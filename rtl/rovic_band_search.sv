`timescale 1ps/1ps

// Stub. It never reports done, so the sequencer holds the preset band and
// code in SEARCH. The unused inputs are kept for the full search.
/* verilator lint_off UNUSEDSIGNAL */
module rovic_band_search (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic signed [9:0] phase_error,
  input  logic [3:0]        preset_band,
  output logic              done,
  output logic              fail,
  output logic [3:0]        band
);
/* verilator lint_on UNUSEDSIGNAL */

  assign done = 1'b0;
  assign fail = 1'b0;
  assign band = preset_band;

endmodule

`timescale 1ps/1ps

module rovic_lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              fresh,
  input  logic              gate_open,
  input  logic signed [9:0] phase_error,
  input  logic [7:0]        window,
  output logic              lock,
  output logic              lost
);

  localparam int LOCK_COUNT = 32;
  localparam int LOSS_COUNT = 4;

  logic [9:0] magnitude;
  logic       near;
  logic       beyond;
  logic [5:0] near_count;
  logic [2:0] beyond_count;

  assign magnitude = phase_error < 0 ? 10'(-phase_error) : 10'(phase_error);
  assign near = fresh && magnitude <= {2'b00, window};

  // a gate still open at the falling edge gives no word, which counts as beyond
  assign beyond = gate_open || (fresh && magnitude > {window, 2'b00});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock         <= 1'b0;
      lost         <= 1'b0;
      near_count <= 6'd0;
      beyond_count <= 3'd0;
    end else if (!enable) begin
      lock         <= 1'b0;
      lost         <= 1'b0;
      near_count <= 6'd0;
      beyond_count <= 3'd0;
    end else begin
      lost <= 1'b0;
      near_count <= near ? (near_count == 6'(LOCK_COUNT) ? near_count : near_count + 6'd1) : 6'd0;
      beyond_count <= beyond ? (beyond_count == 3'(LOSS_COUNT) ? beyond_count : beyond_count + 3'd1) : 3'd0;

      if (!lock && near && near_count == 6'(LOCK_COUNT - 1))
        lock <= 1'b1;
      else if (lock && beyond && beyond_count == 3'(LOSS_COUNT - 1)) begin
        lock <= 1'b0;
        lost <= 1'b1;
      end
    end
  end

endmodule

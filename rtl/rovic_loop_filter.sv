`timescale 1ps/1ps

module rovic_loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic              freeze,
  input  logic [9:0]        preset_code,
  input  logic [7:0]        preset_gain_mul,
  input  logic [7:0]        gain,
  input  logic signed [9:0] phase_error,
  output logic [9:0]        dac_code
);

  localparam logic signed [29:0] FULL_SCALE = 30'sh3FFFFF;

  logic [7:0]         gain_mul;
  logic [21:0]        integrator;
  logic [11:0]        residue;
  logic signed [29:0] proportional;
  logic signed [29:0] integrator_sum;
  logic signed [29:0] output_sum;
  logic [21:0]        integrator_next;
  logic [21:0]        control;
  logic [12:0]        modulator_sum;
  logic [9:0]         code_next;

  // gains in codes with 12 fractional bits
  assign proportional = 30'((phase_error * $signed({1'b0, gain}) * $signed({1'b0, gain_mul})) <<< 1);
  assign integrator_sum = $signed({8'd0, integrator}) + (proportional >>> 5);

  assign integrator_next = freeze                        ? integrator
                         : (integrator_sum < 0)          ? 22'd0
                         : (integrator_sum > FULL_SCALE) ? 22'h3FFFFF
                         : integrator_sum[21:0];

  assign output_sum = $signed({8'd0, integrator_next}) + proportional;

  assign control = (output_sum < 0)          ? 22'd0
                 : (output_sum > FULL_SCALE) ? 22'h3FFFFF
                 : output_sum[21:0];

  // first-order delta-sigma on the fraction
  assign modulator_sum = {1'b0, control[11:0]} + {1'b0, residue};
  assign code_next = (control[21:12] == 10'h3FF) ? 10'h3FF
                   : control[21:12] + {9'd0, modulator_sum[12]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= {10'd512, 12'd0};
      residue    <= 12'd0;
      dac_code   <= 10'd512;
      gain_mul   <= 8'd64;
    end else if (load) begin
      integrator <= {preset_code, 12'd0};
      residue    <= 12'd0;
      dac_code   <= preset_code;
      gain_mul   <= preset_gain_mul;
    end else if (enable) begin
      integrator <= integrator_next;
      residue    <= modulator_sum[11:0];
      dac_code   <= code_next;
    end else begin
      integrator <= {preset_code, 12'd0};
      residue    <= 12'd0;
      dac_code   <= preset_code;
    end
  end

endmodule

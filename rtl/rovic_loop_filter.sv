`timescale 1ps/1ps

module rovic_loop_filter (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              load,
  input  logic              freeze,
  input  logic [9:0]        hold_code,
  input  logic [9:0]        load_code,
  input  logic [7:0]        load_gain_mul,
  input  logic [7:0]        gain,
  input  logic signed [9:0] phase_error,
  output logic [9:0]        integrator_code,
  output logic [9:0]        dac_code
);

  localparam logic signed [29:0] FULL_SCALE = 30'sh3FFFFF;

  // integral gain is the proportional gain over 2^INTEGRAL_SHIFT
  localparam int INTEGRAL_SHIFT = 6;

  logic [7:0]         gain_mul;
  logic signed [9:0]  error_sample;
  logic [15:0]        gain_product;
  logic signed [29:0] product;
  logic signed [29:0] product_previous;
  logic [21:0]        integrator;
  logic signed [13:0] residue;
  logic [22:0]        noise;
  logic signed [29:0] proportional;
  logic signed [29:0] integral;
  logic signed [29:0] integrator_sum;
  logic signed [29:0] output_sum;
  logic [21:0]        integrator_next;
  logic [21:0]        control;
  logic signed [14:0] modulator_sum;
  logic signed [14:0] dithered;
  logic signed [2:0]  carry;
  logic signed [11:0] code_sum;
  logic [9:0]         code_next;

  // Gains in codes with 12 fractional bits. The proportional path adds the product
  // of the previous cycle, which puts a zero at fref/2 for the GRO's shaped quantization
  // and for the ref and div path difference that swap exchanges every cycle.
  assign product = 30'($signed({1'b0, gain_product}) * error_sample);
  assign proportional = product + product_previous;
  assign integral = freeze ? 30'sd0 : (product <<< 1) >>> INTEGRAL_SHIFT;

  // both sums are formed from the old integrator to keep the half-cycle path short
  assign integrator_sum = $signed({8'd0, integrator}) + integral;
  assign output_sum = $signed({8'd0, integrator}) + integral + proportional;

  assign integrator_next = (integrator_sum < 0)          ? 22'd0
                         : (integrator_sum > FULL_SCALE) ? 22'h3FFFFF
                         : integrator_sum[21:0];

  assign control = (output_sum < 0)          ? 22'd0
                 : (output_sum > FULL_SCALE) ? 22'h3FFFFF
                 : output_sum[21:0];

  // First-order delta-sigma on the fraction, with a whole LSB of dither at
  // the quantizer. The dither is shaped with the error, so it costs no
  // in-band power, and it breaks the limit cycles of a constant fraction.
  assign modulator_sum = $signed({3'b000, control[11:0]}) + 15'(residue);
  assign dithered = modulator_sum + $signed({3'b000, noise[11:0]});
  assign carry = 3'(dithered >>> 12);
  assign code_sum = $signed({2'b00, control[21:12]}) + 12'(carry);
  assign code_next = (code_sum < 0) ? 10'd0 : (code_sum > 12'sd1023) ? 10'd1023 : code_sum[9:0];

  assign integrator_code = integrator[21:12];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      noise <= 23'h1ACE1;
    else
      noise <= {noise[21:0], noise[22] ^ noise[17]};
  end

  // The error is registered on the rising edge and the code follows a cycle
  // later, because the filter and modulator do not fit the low phase of the
  // reference after the falling-edge word register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      error_sample <= 10'sd0;
    else
      error_sample <= (enable && !load) ? phase_error : 10'sd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      product_previous <= 30'sd0;
    else
      product_previous <= (enable && !load) ? product : 30'sd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gain_product <= 16'd0;
    else
      gain_product <= gain * gain_mul;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integrator <= {10'd512, 12'd0};
      residue    <= 14'sd0;
      dac_code   <= 10'd512;
      gain_mul   <= 8'd64;
    end else if (load) begin
      integrator <= {load_code, 12'd0};
      residue    <= 14'sd0;
      dac_code   <= load_code;
      gain_mul   <= load_gain_mul;
    end else if (enable) begin
      integrator <= freeze ? integrator : integrator_next;
      residue    <= 14'(modulator_sum - (15'(carry) <<< 12));
      dac_code   <= code_next;
    end else begin
      integrator <= {hold_code, 12'd0};
      residue    <= 14'sd0;
      dac_code   <= hold_code;
    end
  end

endmodule

`timescale 1ps/1ps

module rovic_logic #(
  // The DAC reference filters settle while reset is held for its minimum
  // time after power-up, so the release waits only a few cycles more.
  parameter int REFERENCE_WAIT = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [3:0] wr_addr,
  input  logic [7:0] wr_data,
  input  logic [6:0] tdc_phase,
  input  logic [3:0] tdc_count,
  input  logic       tdc_sign,
  input  logic       tdc_open,
  output logic       tdc_swap,
  output logic [9:0] dac_code,
  output logic [3:0] band,
  output logic [1:0] div_sel,
  output logic       div_restart,
  output logic       lock,
  output logic       error,
  output logic [1:0] error_code
);

  logic [1:0] reset_sync;
  logic       reset_n;

  logic [3:0] ctrl;
  logic [7:0] ndiv;
  logic [3:0] band_preset;
  logic [9:0] code_preset;
  logic [7:0] code_low;
  logic [7:0] gain;
  logic [7:0] setpoint;
  logic [7:0] lock_window;
  logic [7:0] gain_mul_preset;
  logic       band_written_ok;
  logic       code_written_ok;
  logic       ndiv_ok;
  logic       presets_ok;
  logic [1:0] div_sel_next;
  logic       restart_request;

  logic              decode;
  logic              fresh;
  logic              gate_open;
  logic              gate_sign;
  logic              changed;
  logic [7:0]        advance;
  logic signed [9:0] width;
  logic signed [9:0] phase_error;
  logic signed [9:0] loop_error;
  logic              acquire;
  logic              ignore_error;
  logic              early_pairing;
  logic              at_edge;
  logic              load;
  logic [9:0]        load_code;
  logic [7:0]        load_gain_mul;
  logic [9:0]        hold_code;
  logic [9:0]        integrator_code;
  logic              locked;
  logic              lost;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // register block
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ctrl            <= 4'd0;
      ndiv            <= 8'd14;
      band_preset     <= 4'd8;
      code_preset     <= 10'd512;
      code_low        <= 8'd0;
      gain            <= 8'd29;
      setpoint        <= 8'd8;
      lock_window     <= 8'd3;
      gain_mul_preset <= 8'd64;
      band_written_ok <= 1'b1;
      code_written_ok <= 1'b1;
    end else if (wr_en) begin
      case (wr_addr)
        4'd0: ctrl             <= wr_data[3:0];
        4'd1: ndiv             <= wr_data;
        4'd2: begin
          band_preset     <= wr_data[3:0];
          band_written_ok <= wr_data[7:4] == 4'd0;
        end
        // the low byte waits for the high byte, so the code never passes through a mixed value
        4'd3: code_low         <= wr_data;
        4'd4: begin
          code_preset     <= {wr_data[1:0], code_low};
          code_written_ok <= wr_data[7:2] == 6'd0;
        end
        4'd5: gain             <= wr_data;
        4'd6: setpoint         <= wr_data;
        4'd7: lock_window      <= wr_data;
        4'd8: gain_mul_preset  <= wr_data;
        default: ;
      endcase
    end
  end

  // a track start needs presets that the sequencer could have chosen itself
  assign presets_ok = band_written_ok && code_written_ok && code_preset >= 10'd64 && code_preset <= 10'd959
                   && gain_mul_preset >= 8'd16;

  assign restart_request = wr_en && wr_addr == 4'd1 && ctrl[0];

  // divider mode
  always_comb begin
    ndiv_ok = 1'b1;
    case (ndiv)
      8'd12:   div_sel_next = 2'b00;
      8'd14:   div_sel_next = 2'b01;
      8'd16:   div_sel_next = 2'b10;
      default: begin
        div_sel_next = 2'b01;
        ndiv_ok = 1'b0;
      end
    endcase
  end

  // the mode changes only while the divider is held
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      div_sel <= 2'b01;
    else if (div_restart)
      div_sel <= div_sel_next;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      tdc_swap <= 1'b0;
    else
      tdc_swap <= ~tdc_swap;
  end

  rovic_tdc_decoder decoder (
    .clk         (clk),
    .rst_n       (reset_n),
    .enable      (decode),
    .restart     (div_restart),
    .phase       (tdc_phase),
    .count       (tdc_count),
    .sign        (tdc_sign),
    .open        (tdc_open),
    .setpoint    (setpoint),
    .ignore      (ignore_error),
    .early       (early_pairing),
    .at_edge     (at_edge),
    .fresh       (fresh),
    .gate_open   (gate_open),
    .gate_sign   (gate_sign),
    .changed     (changed),
    .advance     (advance),
    .width       (width),
    .phase_error (phase_error),
    .loop_error  (loop_error)
  );

  rovic_loop_filter filter (
    .clk             (clk),
    .rst_n           (reset_n),
    .enable          (acquire),
    .load            (load),
    .freeze          (ctrl[2]),
    .hold_code       (hold_code),
    .load_code       (load_code),
    .load_gain_mul   (load_gain_mul),
    .gain            (gain),
    .phase_error     (loop_error),
    .integrator_code (integrator_code),
    .dac_code        (dac_code)
  );

  rovic_lock_detect lock_detect (
    .clk         (clk),
    .rst_n       (reset_n),
    .enable      (acquire),
    .fresh       (fresh),
    .gate_open   (gate_open),
    .phase_error (phase_error),
    .window      (lock_window),
    .lock        (locked),
    .lost        (lost)
  );

  rovic_sequencer #(
    .REFERENCE_WAIT (REFERENCE_WAIT)
  ) sequencer (
    .clk             (clk),
    .rst_n           (reset_n),
    .run             (ctrl[0]),
    .open_loop       (ctrl[1]),
    .track           (ctrl[3]),
    .restart_request (restart_request),
    .ndiv_ok         (ndiv_ok),
    .mode_ready      (div_sel == div_sel_next),
    .presets_ok      (presets_ok),
    .preset_band     (band_preset),
    .preset_code     (code_preset),
    .preset_gain_mul (gain_mul_preset),
    .fresh           (fresh),
    .gate_open       (gate_open),
    .gate_sign       (gate_sign),
    .changed         (changed),
    .advance         (advance),
    .width           (width),
    .locked          (locked),
    .lost            (lost),
    .integrator_code (integrator_code),
    .decode          (decode),
    .acquire         (acquire),
    .ignore_error    (ignore_error),
    .early_pairing   (early_pairing),
    .at_edge         (at_edge),
    .load            (load),
    .load_code       (load_code),
    .load_gain_mul   (load_gain_mul),
    .hold_code       (hold_code),
    .band            (band),
    .div_restart     (div_restart),
    .lock            (lock),
    .error           (error),
    .error_code      (error_code)
  );

endmodule

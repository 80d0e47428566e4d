`timescale 1ps/1ps

module rovic_logic (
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
  logic       ndiv_ok;

  logic [6:0] word_phase;
  logic [3:0] word_count;
  logic       word_sign;
  logic       word_open;

  logic signed [9:0] phase_error;
  logic              acquire;
  logic              load;
  logic [7:0]        load_gain_mul;
  logic              search_start;
  logic              search_done;
  logic              search_fail;
  logic [3:0]        search_band;
  logic              trim_start;
  logic              trim_done;
  logic              trim_fail;
  logic [7:0]        trim_gain_mul;
  logic              locked;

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
      gain            <= 8'd32;
      setpoint        <= 8'd8;
      lock_window     <= 8'd3;
      gain_mul_preset <= 8'd64;
    end else if (wr_en) begin
      case (wr_addr)
        4'd0: ctrl             <= wr_data[3:0];
        4'd1: ndiv             <= wr_data;
        4'd2: band_preset      <= wr_data[3:0];
        // the low byte waits for the high byte, so the code never passes through a mixed value
        4'd3: code_low         <= wr_data;
        4'd4: code_preset      <= {wr_data[1:0], code_low};
        4'd5: gain             <= wr_data;
        4'd6: setpoint         <= wr_data;
        4'd7: lock_window      <= wr_data;
        4'd8: gain_mul_preset  <= wr_data;
        default: ;
      endcase
    end
  end

  // divider mode
  always_comb begin
    ndiv_ok = 1'b1;
    case (ndiv)
      8'd12:   div_sel = 2'b00;
      8'd14:   div_sel = 2'b01;
      8'd16:   div_sel = 2'b10;
      default: begin
        div_sel = 2'b01;
        ndiv_ok = 1'b0;
      end
    endcase
  end

  // The TDC word is taken on the falling edge because a gate closed by ref
  // is still settling at the rising edge.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      word_phase <= 7'd0;
      word_count <= 4'd0;
      word_sign  <= 1'b0;
      word_open  <= 1'b0;
    end else begin
      word_phase <= tdc_phase;
      word_count <= tdc_count;
      word_sign  <= tdc_sign;
      word_open  <= tdc_open;
    end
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
    .enable      (acquire),
    .phase       (word_phase),
    .count       (word_count),
    .sign        (word_sign),
    .open        (word_open),
    .setpoint    (setpoint),
    .phase_error (phase_error)
  );

  rovic_loop_filter filter (
    .clk             (clk),
    .rst_n           (reset_n),
    .enable          (acquire),
    .load            (load),
    .freeze          (ctrl[2]),
    .preset_code     (code_preset),
    .preset_gain_mul (load_gain_mul),
    .gain            (gain),
    .phase_error     (phase_error),
    .dac_code        (dac_code)
  );

  rovic_band_search search (
    .clk         (clk),
    .rst_n       (reset_n),
    .start       (search_start),
    .phase_error (phase_error),
    .preset_band (band_preset),
    .done        (search_done),
    .fail        (search_fail),
    .band        (search_band)
  );

  rovic_gain_trim trim (
    .clk             (clk),
    .rst_n           (reset_n),
    .start           (trim_start),
    .phase_error     (phase_error),
    .preset_gain_mul (gain_mul_preset),
    .done            (trim_done),
    .fail            (trim_fail),
    .gain_mul        (trim_gain_mul)
  );

  rovic_lock_detect lock_detect (
    .clk         (clk),
    .rst_n       (reset_n),
    .enable      (acquire),
    .phase_error (phase_error),
    .window      (lock_window),
    .lock        (locked)
  );

  rovic_sequencer sequencer (
    .clk             (clk),
    .rst_n           (reset_n),
    .run             (ctrl[0]),
    .open_loop       (ctrl[1]),
    .track           (ctrl[3]),
    .ndiv_ok         (ndiv_ok),
    .preset_band     (band_preset),
    .preset_gain_mul (gain_mul_preset),
    .search_done     (search_done),
    .search_fail     (search_fail),
    .search_band     (search_band),
    .trim_done       (trim_done),
    .trim_fail       (trim_fail),
    .trim_gain_mul   (trim_gain_mul),
    .locked          (locked),
    .search_start    (search_start),
    .trim_start      (trim_start),
    .acquire         (acquire),
    .load            (load),
    .load_gain_mul   (load_gain_mul),
    .band            (band),
    .div_restart     (div_restart),
    .lock            (lock),
    .error           (error),
    .error_code      (error_code)
  );

endmodule

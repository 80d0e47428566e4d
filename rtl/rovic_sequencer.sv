`timescale 1ps/1ps

module rovic_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       open_loop,
  input  logic       track,
  input  logic       ndiv_ok,
  input  logic [3:0] preset_band,
  input  logic [7:0] preset_gain_mul,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] search_band,
  input  logic       trim_done,
  input  logic       trim_fail,
  input  logic [7:0] trim_gain_mul,
  input  logic       locked,
  output logic       search_start,
  output logic       trim_start,
  output logic       acquire,
  output logic       load,
  output logic [7:0] load_gain_mul,
  output logic [3:0] band,
  output logic       div_restart,
  output logic       lock,
  output logic       error,
  output logic [1:0] error_code
);

  typedef enum logic [2:0] {IDLE, OPEN, SEARCH, TRIM, ACQUIRE} state_t;

  state_t     state;
  state_t     state_next;
  logic       run_last;
  logic       run_rise;
  logic       ndiv_fault;
  logic       halted;
  logic       error_next;
  logic [1:0] error_code_next;

  assign run_rise   = run & ~run_last;
  assign ndiv_fault = run & ~ndiv_ok;
  assign halted     = ndiv_fault | (error & ~run_rise);

  always_comb begin
    state_next = state;
    if (!run || halted)
      state_next = IDLE;
    else begin
      case (state)
        IDLE:
          if (open_loop)
            state_next = OPEN;
          else if (track)
            state_next = ACQUIRE;
          else
            state_next = SEARCH;
        OPEN:
          if (!open_loop)
            state_next = IDLE;
        SEARCH:
          if (search_fail)
            state_next = IDLE;
          else if (search_done)
            state_next = TRIM;
        TRIM:
          if (trim_fail)
            state_next = IDLE;
          else if (trim_done)
            state_next = ACQUIRE;
        default: ;
      endcase
    end
  end

  // sticky error, cleared by a new run
  always_comb begin
    error_next      = error;
    error_code_next = error_code;
    if (ndiv_fault) begin
      error_next      = 1'b1;
      error_code_next = 2'd1;
    end else if (state == SEARCH && search_fail) begin
      error_next      = 1'b1;
      error_code_next = 2'd2;
    end else if (state == TRIM && trim_fail) begin
      error_next      = 1'b1;
      error_code_next = 2'd3;
    end else if (run_rise) begin
      error_next      = 1'b0;
      error_code_next = 2'd0;
    end
  end

  assign search_start  = (state_next == SEARCH) && (state != SEARCH);
  assign trim_start    = (state_next == TRIM) && (state != TRIM);
  assign load          = (state_next == ACQUIRE) && (state != ACQUIRE);
  assign load_gain_mul = (state == TRIM) ? trim_gain_mul : preset_gain_mul;
  assign acquire       = (state == ACQUIRE);
  assign lock          = locked & acquire & ~error;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      run_last    <= 1'b0;
      error       <= 1'b0;
      error_code  <= 2'd0;
      band        <= 4'd8;
      div_restart <= 1'b1;
    end else begin
      state       <= state_next;
      run_last    <= run;
      error       <= error_next;
      error_code  <= error_code_next;
      div_restart <= (state_next == IDLE);

      // band follows the step that owns it
      if (state_next == SEARCH || state_next == TRIM)
        band <= search_band;
      else if (load)
        band <= (state == TRIM) ? search_band : preset_band;
      else if (state_next != ACQUIRE)
        band <= preset_band;
    end
  end

endmodule

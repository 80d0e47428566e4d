`timescale 1ps/1ps

module rovic_gate_measure (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               resume,
  input  logic [2:0]         hold,
  input  logic [3:0]         readings,
  input  logic               fresh,
  input  logic               gate_open,
  input  logic               gate_sign,
  input  logic               changed,
  input  logic [7:0]         advance,
  input  logic signed [9:0]  width,
  output logic               busy,
  output logic               running,
  output logic               done,
  output logic               linear,
  output logic               slow,
  output logic               fast,
  output logic signed [11:0] slope
);

  // widths up to here are read as a straight phase ramp; a wider gate is
  // near the falling edge or the 224-step wrap
  localparam logic signed [9:0] LINEAR = 10'sd96;

  typedef enum logic [1:0] {IDLE, HOLD, SETTLE, READ} phase_t;

  phase_t            phase;
  logic [2:0]        count;
  logic [3:0]        remaining;
  logic              first_open;
  logic              div_first;
  logic              every_changed;
  logic [3:0]        run_length;
  logic signed [9:0] base;
  logic signed [9:0] span_value;
  logic [1:0]        span_log;
  logic              closed_reading;
  logic              open_reading;
  logic              valid;
  logic              run_open;
  logic signed [9:0] reading;
  logic signed [11:0] rise;
  logic signed [11:0] run_slope;
  logic signed [11:0] best_slope;
  logic [3:0]        best_length;

  assign busy    = phase != IDLE;
  assign running = phase == SETTLE || phase == READ;

  // A ref-first gate that closes after the falling edge, or just ahead of
  // the next reference edge after a restart, is read open, but its word
  // still comes in one cycle later. The ring advance over that cycle is its
  // width, which gives the same drift as closed gates. The two kinds are
  // never mixed in one run because their widths differ by a period.
  assign closed_reading = fresh && width <= LINEAR && width >= -LINEAR;
  assign open_reading   = gate_open && changed && gate_sign;
  assign valid   = closed_reading || open_reading;
  assign reading = open_reading ? $signed({2'b00, advance}) : width;

  // Drift over 8 cycles from the longest power-of-two span of a run. The
  // longest run of the window is kept, the later one on a tie.
  assign rise      = 12'(span_value) - 12'(base);
  assign run_slope = rise <<< (2'd3 - span_log);
  assign slope     = run_length >= best_length ? run_slope : best_slope;
  assign linear    = run_length >= 4'd2 || best_length >= 4'd2;

  // Saturated decisions. A gate latched div first means a fast oscillator. A
  // second falling edge that finds the gate still open after the restart
  // means that the first div edge came before the next reference edge, and
  // every later gate pairs a reference edge with the div edge after its own,
  // unless gates close less often than once a cycle, which is a slow
  // oscillator.
  assign fast   = linear ? slope < 0 : (div_first || (first_open && every_changed));
  assign slow   = linear ? slope > 0 : !(div_first || (first_open && every_changed));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      count      <= 3'd0;
      remaining  <= 4'd0;
      done       <= 1'b0;
      first_open <= 1'b0;
      div_first  <= 1'b0;
      every_changed <= 1'b1;
      run_length <= 4'd0;
      best_length <= 4'd0;
      best_slope <= 12'sd0;
      run_open   <= 1'b0;
      base       <= 10'sd0;
      span_value <= 10'sd0;
      span_log   <= 2'd0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            phase      <= phase_t'(resume ? SETTLE : HOLD);
            count      <= resume ? 3'd2 : hold;
            remaining  <= readings;
            first_open <= 1'b0;
            div_first  <= 1'b0;
            every_changed <= 1'b1;
            run_length <= 4'd0;
            best_length <= 4'd0;
            span_log   <= 2'd0;
          end

        HOLD:
          if (count <= 3'd1) begin
            phase <= SETTLE;
            count <= 3'd3;
          end else
            count <= count - 3'd1;

        // The divider is released one edge into this phase. The first
        // falling edge after the release sees the gate that has been open
        // through the restart. The second tells whether the first div edge
        // came before the next reference edge. A resumed measurement skips
        // the readings taken while the rail moves to the new code.
        SETTLE: begin
          count <= count - 3'd1;
          if (count == 3'd1) begin
            first_open <= gate_open;
            phase      <= READ;
          end
        end

        READ: begin
          if (!gate_sign)
            div_first <= 1'b1;
          if (!changed)
            every_changed <= 1'b0;

          if (valid && (run_length == 4'd0 || open_reading == run_open)) begin
            if (run_length == 4'd0) begin
              base     <= reading;
              run_open <= open_reading;
            end
            run_length <= run_length + 4'd1;
            case (run_length)
              4'd1: begin span_value <= reading; span_log <= 2'd0; end
              4'd2: begin span_value <= reading; span_log <= 2'd1; end
              4'd4: begin span_value <= reading; span_log <= 2'd2; end
              4'd8: begin span_value <= reading; span_log <= 2'd3; end
              default: ;
            endcase
          end else begin
            // the run ends, and a reading of the other kind starts the next
            if (run_length >= 4'd2 && run_length > best_length) begin
              best_length <= run_length;
              best_slope  <= run_slope;
            end
            base       <= reading;
            run_open   <= open_reading;
            run_length <= valid ? 4'd1 : 4'd0;
          end

          remaining <= remaining - 4'd1;
          if (remaining <= 4'd1) begin
            phase <= IDLE;
            done  <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

endmodule

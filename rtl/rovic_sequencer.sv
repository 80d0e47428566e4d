`timescale 1ps/1ps

module rovic_sequencer #(
  parameter int REFERENCE_WAIT = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              open_loop,
  input  logic              track,
  input  logic              restart_request,
  input  logic              ndiv_ok,
  input  logic              mode_ready,
  input  logic              presets_ok,
  input  logic [3:0]        preset_band,
  input  logic [9:0]        preset_code,
  input  logic [7:0]        preset_gain_mul,
  input  logic              fresh,
  input  logic              gate_open,
  input  logic              gate_sign,
  input  logic              changed,
  input  logic [7:0]        advance,
  input  logic signed [9:0] width,
  input  logic              locked,
  input  logic              lost,
  input  logic [9:0]        integrator_code,
  output logic              decode,
  output logic              acquire,
  output logic              ignore_error,
  output logic              early_pairing,
  output logic              at_edge,
  output logic              load,
  output logic [9:0]        load_code,
  output logic [7:0]        load_gain_mul,
  output logic [9:0]        hold_code,
  output logic [3:0]        band,
  output logic              div_restart,
  output logic              lock,
  output logic              error,
  output logic [1:0]        error_code
);

  // code window for the band search and every locked state
  localparam logic [9:0] MID_CODE  = 10'd512;
  localparam logic [9:0] LOW_CODE  = 10'd256;
  localparam logic [9:0] HIGH_CODE = 10'd767;

  // The DAC's glitch at the 511 to 512 carry is about ten times that of any
  // other step, so a code search that ends in either bin next to 512 is taken
  // again in the neighbouring band. The code then starts some 32 codes or
  // more from the carry, well clear of the dither and the wander in lock.
  localparam logic [8:0] BELOW_CARRY = 9'd224;
  localparam logic [8:0] ABOVE_CARRY = 9'd256;
  localparam logic [8:0] LAST_BIN    = 9'd480;

  // rail rule on the integrator
  localparam logic [9:0] RAIL_LOW  = 10'd64;
  localparam logic [9:0] RAIL_HIGH = 10'd959;
  localparam int         RAIL_CYCLES = 8;

  // Trim step D and the scale of the multiplier. 16 G D is at least 20 raw
  // steps at the smallest G that a multiplier of 255 serves. The scale is
  // 64 * 16 * D * 0.108, the loop gain in raw steps a cycle a code that the
  // default GAIN was sized for. D is odd so that both windows sit on odd
  // codes. The chosen code is 16 above a multiple of 32, and an even D put
  // the windows on the DAC's major carries (256, 512, 768), where a
  // transistor DAC is off its neighbours by up to 20 LSB.
  localparam logic [9:0]  TRIM_STEP  = 10'd45;
  localparam logic [12:0] TRIM_SCALE = 13'd4977;
  localparam logic signed [11:0] TRIM_LEAST = 12'sd20;
  localparam logic signed [11:0] TRIM_MOST  = 12'sd310;

  // A window with too few linear readings is taken again at half the step.
  // That happens only at a high loop gain, where half the step still gives a
  // slope difference far above 20 raw steps.
  localparam logic [9:0]  SHORT_STEP  = 10'd23;
  localparam logic [12:0] SHORT_SCALE = 13'd2544;
  localparam logic signed [11:0] SHORT_LEAST = 12'sd11;
  localparam logic signed [11:0] SHORT_MOST  = 12'sd158;

  localparam logic [3:0] SEARCH_READINGS = 4'd4;
  localparam logic [3:0] TRIM_READINGS   = 4'd9;

  // the rail falls slowly after a code step down, so the divider is held longer
  localparam logic [2:0] HOLD_SHORT = 3'd1;
  localparam logic [2:0] HOLD_LONG  = 3'd7;

  // wider than any closed gate just after a release, at every raw step
  localparam logic signed [9:0] WIDE = 10'sd96;

  localparam int ACQUIRE_LIMIT = 384;
  localparam int SEARCH_LIMIT  = 3;

  typedef enum logic [3:0] {
    IDLE, SETTLE, OPEN, BINARY, CHECK, END_BAND, CODE, TRIM_SLOW, TRIM_FAST, DIVIDE, RELEASE, ACQUIRE
  } state_t;

  localparam int WAIT_WIDTH = $clog2(REFERENCE_WAIT + 2);

  state_t     state;
  logic       run_last;
  logic       begin_run;
  logic       settled;
  logic [WAIT_WIDTH-1:0] settle_count;

  logic       measuring;
  logic       start;
  logic       lowered;
  logic       busy;
  logic       running;
  logic       done;
  logic       linear;
  logic       slow;
  logic       fast;
  logic signed [11:0] slope;
  logic [10:0] magnitude;

  logic [3:0]  trial_band;
  logic [9:0]  code;
  logic [3:0]  result;
  logic [1:0]  step;
  logic [1:0]  check_step;
  logic [3:0]  best_band;
  logic [10:0] best_magnitude;
  logic        best_slow;
  logic        best_fast;
  logic [8:0]  offset;
  logic [8:0]  code_bit;
  logic [8:0]  offset_next;
  logic [9:0]  chosen_code;
  logic [9:0]  start_code;
  logic signed [11:0] slope_slow;
  logic        short_step;
  logic [9:0]  trim_step;
  logic [12:0] trim_scale;
  logic signed [11:0] trim_least;
  logic signed [11:0] trim_most;
  logic [8:0]  divisor;
  logic signed [11:0] trim_range;
  logic [17:0] remainder;
  logic [17:0] zero_remainder;
  logic [9:0]  low_code;
  logic [7:0]  quotient;
  logic [7:0]  zero_quotient;
  logic [3:0]  divide_step;
  logic [7:0]  gain_mul;

  logic        moved;
  logic        moved_up;
  logic        guard_edge;
  logic [3:0]  first_band;
  logic        first_above;
  logic        near_carry;
  logic        move_up;
  logic        beyond_guard;
  logic        move_back;
  logic [8:0]  final_offset;

  logic [1:0]  searches;
  logic        rail_search;
  logic [3:0]  rail_band;
  logic [3:0]  rail_count;
  logic [8:0]  acquire_count;
  logic        at_rail;
  logic [1:0]  since_release;
  logic        early_start;
  logic        early_window;
  logic        wide;

  assign begin_run = (run && !run_last) || (run && restart_request);
  assign measuring = state == BINARY || state == CHECK || state == END_BAND || state == CODE
                  || state == TRIM_SLOW || state == TRIM_FAST;
  assign decode    = measuring || state == DIVIDE || state == RELEASE || state == ACQUIRE;
  assign acquire   = state == ACQUIRE;

  // First words of acquisition after the divider is released. The first
  // word is the gate held open through the restart and is not used. The
  // start code puts the first div edge within one oscillator period of its
  // reference edge, so an open gate before the first closed gate of normal
  // width means that div came first, and it reads as early. A closed gate
  // wider than half a period in that time spans a reference edge that div
  // has just crossed or sits on, and reads as div on that edge.
  assign wide          = width > WIDE || width < -WIDE;
  assign early_window  = since_release == 2'd2 || since_release == 2'd1 || early_start;
  assign ignore_error  = since_release == 2'd3;
  assign early_pairing = early_window && gate_open;
  assign at_edge       = early_window && fresh && wide;

  assign hold_code = (state == IDLE || state == OPEN) ? preset_code : code;
  assign load_gain_mul = (state == RELEASE) ? gain_mul : preset_gain_mul;
  assign load_code = (state == RELEASE) ? start_code : preset_code;
  assign load = (state == IDLE && run && (!error || begin_run) && ndiv_ok && mode_ready && presets_ok && track && !open_loop)
             || state == RELEASE;

  assign magnitude = linear ? (slope < 0 ? 11'(-slope) : 11'(slope)) : 11'h7FF;
  assign at_rail = integrator_code > RAIL_HIGH || integrator_code < RAIL_LOW;
  assign trim_range = slope_slow - slope;
  assign trim_step  = short_step ? SHORT_STEP : TRIM_STEP;
  assign trim_scale = short_step ? SHORT_SCALE : TRIM_SCALE;
  assign trim_least = short_step ? SHORT_LEAST : TRIM_LEAST;
  assign trim_most  = short_step ? SHORT_MOST : TRIM_MOST;
  assign code_bit = 9'd32 << step;
  assign offset_next = slow ? offset + code_bit : offset;

  // carry guard
  assign near_carry   = offset_next == BELOW_CARRY || offset_next == ABOVE_CARRY;
  assign move_up      = trial_band == 4'd0 || (offset_next == BELOW_CARRY && trial_band != 4'd15);
  assign beyond_guard = moved_up ? slow : !slow;
  assign move_back    = guard_edge || (moved && (near_carry || offset_next == 9'd0 || offset_next == LAST_BIN));
  assign final_offset = move_back ? (first_above ? ABOVE_CARRY : BELOW_CARRY) : offset_next;

  rovic_gate_measure measure (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .resume    (state == TRIM_FAST),
    .hold      (lowered ? HOLD_LONG : HOLD_SHORT),
    .readings  ((state == TRIM_SLOW || state == TRIM_FAST) ? TRIM_READINGS : SEARCH_READINGS),
    .fresh     (fresh),
    .gate_open (gate_open),
    .gate_sign (gate_sign),
    .changed   (changed),
    .advance   (advance),
    .width     (width),
    .busy      (busy),
    .running   (running),
    .done      (done),
    .linear    (linear),
    .slow      (slow),
    .fast      (fast),
    .slope     (slope)
  );

  // reference settling after reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      settle_count <= '0;
      settled      <= REFERENCE_WAIT == 0;
    end else if (!settled) begin
      settle_count <= settle_count + 1'b1;
      settled      <= settle_count == WAIT_WIDTH'(REFERENCE_WAIT - 1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      run_last       <= 1'b0;
      error          <= 1'b0;
      error_code     <= 2'd0;
      band           <= 4'd8;
      trial_band     <= 4'd8;
      code           <= 10'd512;
      lowered        <= 1'b0;
      start          <= 1'b0;
      div_restart    <= 1'b1;
      lock           <= 1'b0;
      result         <= 4'd0;
      step           <= 2'd3;
      check_step     <= 2'd0;
      best_band      <= 4'd8;
      best_magnitude <= 11'h7FF;
      best_slow      <= 1'b0;
      best_fast      <= 1'b0;
      offset         <= 9'd0;
      chosen_code    <= 10'd512;
      start_code     <= 10'd512;
      slope_slow     <= 12'sd0;
      short_step     <= 1'b0;
      divisor        <= 9'd1;
      remainder      <= 18'd0;
      zero_remainder <= 18'd0;
      low_code       <= 10'd512;
      quotient       <= 8'd0;
      zero_quotient  <= 8'd0;
      divide_step    <= 4'd0;
      gain_mul       <= 8'd64;
      moved          <= 1'b0;
      moved_up       <= 1'b0;
      guard_edge     <= 1'b0;
      first_band     <= 4'd8;
      first_above    <= 1'b0;
      searches       <= 2'd0;
      rail_search    <= 1'b0;
      rail_band      <= 4'd0;
      rail_count     <= 4'd0;
      acquire_count  <= 9'd0;
      since_release  <= 2'd0;
      early_start    <= 1'b0;
    end else begin
      logic       fail;
      logic [1:0] fail_code;
      logic       leave;
      fail      = 1'b0;
      fail_code = 2'd0;
      leave     = 1'b0;
      run_last <= run;
      start    <= 1'b0;

      if (since_release != 2'd0)
        since_release <= since_release - 2'd1;
      early_start <= early_window && !(fresh && !wide) && state == ACQUIRE;

      case (state)
        IDLE: begin
          trial_band <= preset_band;
          code       <= preset_code;
          searches   <= 2'd0;
          rail_search <= 1'b0;
          if (run && (!error || begin_run) && (mode_ready || !ndiv_ok)) begin
            if (!ndiv_ok) begin
              fail      = 1'b1;
              fail_code = 2'd1;
            end else if (open_loop)
              state <= OPEN;
            else if (track) begin
              if (presets_ok) begin
                state         <= ACQUIRE;
                acquire_count <= 9'd0;
                rail_count    <= 4'd0;
                since_release <= 2'd3;
              end else begin
                fail      = 1'b1;
                fail_code = 2'd1;
              end
            end else
              state <= SETTLE;
          end
        end

        SETTLE:
          if (settled) begin
            state <= BINARY;
            searches <= 2'd1;
            moved <= 1'b0;
            guard_edge <= 1'b0;
            result <= 4'd0;
            step <= 2'd3;
            trial_band <= 4'd8;
            code <= MID_CODE;
            lowered <= code > MID_CODE;
          end

        OPEN: begin
          trial_band <= preset_band;
          code       <= preset_code;
          if (!open_loop)
            state <= IDLE;
        end

        // binary search of the band at mid code
        BINARY:
          if (!busy && !done && !start)
            start <= 1'b1;
          else if (done) begin
            if (step == 2'd0) begin
              state      <= CHECK;
              check_step <= 2'd0;
              result     <= slow ? result : trial_band;
              trial_band <= slow ? result : trial_band;
              best_magnitude <= 11'h7FF;
              lowered <= 1'b0;
            end else begin
              result     <= slow ? result : trial_band;
              trial_band <= (slow ? result : trial_band) | (4'd1 << (step - 2'd1));
              step       <= step - 2'd1;
              lowered    <= 1'b0;
            end
          end

        // The band found and the next slower one, the nearer by slope. The
        // next faster band is faster still than the band found, so it is
        // never nearer.
        CHECK:
          if (!busy && !done && !start)
            start <= 1'b1;
          else if (done) begin
            if (check_step == 2'd0 || magnitude < best_magnitude) begin
              best_band      <= trial_band;
              best_magnitude <= magnitude;
              best_slow      <= slow;
              best_fast      <= fast;
            end
            if (check_step == 2'd0 && result != 4'd15) begin
              check_step <= 2'd1;
              trial_band <= result + 4'd1;
            end else
              state <= END_BAND;
          end

        // Band 0 and 15 are measured again at the window ends, and the
        // target is out of reach if it is still beyond.
        END_BAND:
          if (rail_search && best_band == rail_band && (best_band == 4'd0 || best_band == 4'd15)) begin
            fail      = 1'b1;
            fail_code = 2'd2;
          end else if (!(best_band == 4'd0 && best_slow) && !(best_band == 4'd15 && best_fast)) begin
            trial_band <= best_band;
            state      <= CODE;
            offset     <= best_slow ? 9'd256 : 9'd0;
            step       <= 2'd2;
            code       <= LOW_CODE + (best_slow ? 10'd256 : 10'd0) + 10'd128;
            lowered    <= !best_slow;
          end else if (!busy && !done && !start) begin
            trial_band <= best_band;
            code       <= best_band == 4'd0 ? HIGH_CODE : LOW_CODE;
            lowered    <= best_band != 4'd0;
            start      <= 1'b1;
          end else if (done) begin
            if (best_band == 4'd0 ? slow : fast) begin
              fail      = 1'b1;
              fail_code = 2'd2;
            end else begin
              state   <= CODE;
              offset  <= best_slow ? 9'd256 : 9'd0;
              step    <= 2'd2;
              code    <= LOW_CODE + (best_slow ? 10'd256 : 10'd0) + 10'd128;
              lowered <= best_band == 4'd0;
            end
          end

        // Binary search of the code within the window, 32 codes resolution,
        // the mid-code decision taken from the check. The trim and the
        // acquisition start from the bottom of the last bin, on the slow side,
        // so that the first div edge after a restart follows the reference
        // edge and the gates pair up.
        //
        // A bin just below 512 moves the search to the slower band, where
        // the code lies in the upper half, and a bin just above 512 to the
        // faster band and the lower half. Band 0 and 15 have one neighbour
        // only. The new band is first read at the guard edge (544 or 480),
        // so that a neighbour still within the guard costs one decision. If
        // it is, or if the search ends next to 512 or in a bin at a window
        // end, the trim goes back to the first band and bin.
        CODE:
          if (!busy && !done && !start)
            start <= 1'b1;
          else if (done) begin
            if (guard_edge && beyond_guard) begin
              guard_edge <= 1'b0;
              code       <= LOW_CODE + 10'(offset) + 10'd128;
              lowered    <= !moved_up;
            end else if (step == 2'd0 && !moved && near_carry) begin
              moved       <= 1'b1;
              moved_up    <= move_up;
              guard_edge  <= 1'b1;
              first_band  <= trial_band;
              first_above <= offset_next == ABOVE_CARRY;
              trial_band  <= move_up ? trial_band + 4'd1 : trial_band - 4'd1;
              offset      <= move_up ? 9'd256 : 9'd0;
              step        <= 2'd2;
              code        <= LOW_CODE + 10'(move_up ? ABOVE_CARRY + 9'd32 : BELOW_CARRY);
              lowered     <= !move_up;
            end else if (guard_edge || step == 2'd0) begin
              guard_edge  <= 1'b0;
              trial_band  <= move_back ? first_band : trial_band;
              chosen_code <= LOW_CODE + 10'(final_offset) + 10'd16;
              start_code  <= LOW_CODE + 10'(final_offset);
              state       <= TRIM_SLOW;
              short_step  <= 1'b0;
              code        <= LOW_CODE + 10'(final_offset) + 10'd16 - TRIM_STEP;
              lowered     <= 1'b1;
            end else begin
              offset  <= offset_next;
              code    <= LOW_CODE + 10'(offset_next) + 10'(code_bit >> 1);
              lowered <= !slow;
              step    <= step - 2'd1;
            end
          end

        // Gain trim. The slow window follows a restart and the long wait
        // after a code decrease. The fast window carries on from it without
        // a restart, so its gates keep their pairing as the phase turns.
        TRIM_SLOW:
          if (!busy && !done && !start)
            start <= 1'b1;
          else if (done) begin
            if (!linear && !short_step) begin
              short_step <= 1'b1;
              code       <= chosen_code - SHORT_STEP;
              lowered    <= 1'b0;
            end else if (!linear) begin
              fail      = 1'b1;
              fail_code = 2'd3;
            end else begin
              slope_slow <= slope;
              state      <= TRIM_FAST;
              code       <= chosen_code + trim_step;
              lowered    <= 1'b0;
            end
          end

        TRIM_FAST:
          if (!busy && !done && !start)
            start <= 1'b1;
          else if (done) begin
            if (!linear && !short_step) begin
              short_step <= 1'b1;
              state      <= TRIM_SLOW;
              code       <= chosen_code - SHORT_STEP;
              lowered    <= 1'b1;
            end else if (!linear || trim_range < trim_least || trim_range > trim_most) begin
              fail      = 1'b1;
              fail_code = 2'd3;
            end else begin
              state          <= DIVIDE;
              remainder      <= 18'(trim_scale) + 18'(trim_range >>> 1);
              zero_remainder <= ((slope_slow <= 0) ? 18'd0
                               : (slope_slow >= trim_range) ? 18'(trim_range) * 18'(2 * trim_step)
                               : 18'(slope_slow) * 18'(2 * trim_step)) + 18'(trim_range >>> 1);
              divisor        <= 9'(trim_range);
              quotient       <= 8'd0;
              zero_quotient  <= 8'd0;
              divide_step    <= 4'd8;
              low_code       <= chosen_code - trim_step;
              code           <= chosen_code - trim_step;
              lowered        <= 1'b1;
            end
          end

        // Multiplier = scale / (slope difference), and the code where the two
        // trim windows put the frequency error at zero, both rounded. The
        // start code is two codes lower, so that acquisition starts on the
        // slow side.
        DIVIDE:
          if (divide_step == 4'd0) begin
            gain_mul   <= quotient;
            start_code <= low_code + 10'(zero_quotient) - ((zero_quotient >= 8'd2) ? 10'd2 : 10'(zero_quotient));
            code       <= low_code + 10'(zero_quotient) - ((zero_quotient >= 8'd2) ? 10'd2 : 10'(zero_quotient));
            lowered    <= 1'b0;
            state      <= RELEASE;
          end else begin
            if (remainder >= (18'(divisor) << (divide_step - 4'd1))) begin
              remainder <= remainder - (18'(divisor) << (divide_step - 4'd1));
              quotient  <= quotient | (8'd1 << (divide_step - 4'd1));
            end
            if (zero_remainder >= (18'(divisor) << (divide_step - 4'd1))) begin
              zero_remainder <= zero_remainder - (18'(divisor) << (divide_step - 4'd1));
              zero_quotient  <= zero_quotient | (8'd1 << (divide_step - 4'd1));
            end
            divide_step <= divide_step - 4'd1;
          end

        RELEASE: begin
          state         <= ACQUIRE;
          acquire_count <= 9'd0;
          rail_count    <= 4'd0;
          since_release <= 2'd3;
        end

        ACQUIRE: begin
          rail_count <= at_rail ? (rail_count == 4'(RAIL_CYCLES) ? rail_count : rail_count + 4'd1) : 4'd0;
          acquire_count <= (locked || lost) ? 9'd0 : acquire_count + 9'd1;
          if ((at_rail && rail_count == 4'(RAIL_CYCLES - 1)) || acquire_count == 9'(ACQUIRE_LIMIT - 1)) begin
            if (searches == 2'(SEARCH_LIMIT)) begin
              fail      = 1'b1;
              fail_code = 2'd2;
            end else begin
              leave        = 1'b1;
              rail_search <= at_rail;
              rail_band   <= trial_band;
              searches    <= searches + 2'd1;
              moved       <= 1'b0;
              guard_edge  <= 1'b0;
              state       <= BINARY;
              result      <= 4'd0;
              step        <= 2'd3;
              trial_band  <= 4'd8;
              code        <= MID_CODE;
              lowered     <= integrator_code > MID_CODE;
            end
          end
        end

        default: state <= IDLE;
      endcase

      // a failure, a stop or a new run ends the sequence
      if (fail) begin
        state      <= IDLE;
        error      <= 1'b1;
        error_code <= fail_code;
      end
      if (!run)
        state <= IDLE;
      if (begin_run) begin
        if (state != IDLE)
          state <= IDLE;
        if (!fail) begin
          error      <= 1'b0;
          error_code <= 2'd0;
        end
      end

      band <= (state == IDLE || state == OPEN) ? preset_band : trial_band;
      div_restart <= load ? 1'b0
                   : (state == IDLE || state == SETTLE || state == RELEASE || state == DIVIDE || fail
                      || (measuring && !running && state != TRIM_FAST && !(state == TRIM_SLOW && done)));
      lock <= acquire && locked && !error && !fail && run && !begin_run && !leave;
    end
  end

endmodule

`timescale 1ps/1ps

module rovic_tdc_decoder (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              restart,
  input  logic [6:0]        phase,
  input  logic [3:0]        count,
  input  logic              sign,
  input  logic              open,
  input  logic [7:0]        setpoint,
  input  logic              ignore,
  input  logic              early,
  input  logic              at_edge,
  output logic              fresh,
  output logic              gate_open,
  output logic              gate_sign,
  output logic              changed,
  output logic [7:0]        advance,
  output logic signed [9:0] width,
  output logic signed [9:0] phase_error,
  output logic signed [9:0] loop_error
);

  localparam logic signed [9:0] LATE_LIMIT = 10'sd64;

  logic [2:0] bubble;
  logic [3:0] state;
  logic [7:0] whole;
  logic [7:0] code;

  logic [7:0] word;
  logic       word_sign;
  logic       word_open;
  logic [7:0] previous;
  logic [7:0] last_word;
  logic       primed;
  logic [8:0] difference;
  logic [7:0] magnitude;
  logic [8:0] step_difference;

  // phase state from the bubble
  // Several bubbles can be latched when a node is caught mid-transition. The
  // loop runs downwards, so the lowest-numbered bubble wins and the result
  // is always defined.
  always_comb begin
    bubble = 3'd0;
    for (int b = 6; b >= 0; b--) begin
      if (phase[b] == phase[(b + 6) % 7])
        bubble = 3'(b);
    end
  end

  assign state = {1'b0, bubble} + ((phase[bubble] ^ bubble[0]) ? 4'd7 : 4'd0);

  // the counter steps as p0 rises (state 0 to 1), so states 1 to 13 read one count ahead
  assign whole = 8'(count * 8'd14) + {4'd0, state};
  assign code = (state == 4'd0) ? whole : (whole >= 8'd14) ? whole - 8'd14 : whole + 8'd210;

  // The word is decoded ahead of the falling-edge register, which leaves the
  // half cycle to the difference. A gate that closed by ref is still settling
  // at the rising edge. These flops have no reset, to keep the reset release
  // off the half cycle, and nothing reads them while the decoder is disabled.
  always_ff @(negedge clk) begin
    word      <= code;
    word_sign <= sign;
    word_open <= open;
  end

  // width of the last gate, modulo 224
  assign difference = {1'b0, word} - {1'b0, previous};
  assign magnitude = difference[8] ? difference[7:0] + 8'd224 : difference[7:0];

  assign gate_open = enable && word_open;

  // ring advance since the word of the last falling edge, modulo 224
  assign step_difference = {1'b0, word} - {1'b0, last_word};
  assign advance = step_difference[8] ? step_difference[7:0] + 8'd224 : step_difference[7:0];

  // sign of the last latched gate, and whether a gate closed since the last falling edge
  assign gate_sign = word_sign;
  assign changed = word != last_word;
  assign fresh = enable && primed && !word_open;
  assign width = word_sign ? $signed({2'b00, magnitude}) : -$signed({2'b00, magnitude});

  // An open word saturates late whether or not the decoder is primed, because
  // every open word clears the priming and a run of them must still pull the
  // code up.
  always_comb begin
    if (!enable)
      phase_error = 10'sd0;
    else if (word_open)
      phase_error = LATE_LIMIT;
    else if (!primed)
      phase_error = 10'sd0;
    else
      phase_error = width - $signed({2'b00, setpoint});
  end

  // the filter's error, which the lock detector does not need
  assign loop_error = ignore  ? 10'sd0
                    : early   ? -LATE_LIMIT
                    : at_edge ? -$signed({2'b00, setpoint})
                    : phase_error;

  // After an open gate the next difference would span several gates and can
  // wrap modulo 224, so the next closed word only primes the decoder. A
  // divider restart leaves the gate open, and primes it the same way.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      last_word <= 8'd0;
    else
      last_word <= word;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 8'd0;
      primed   <= 1'b0;
    end else if (!enable || restart || word_open) begin
      primed <= 1'b0;
    end else begin
      previous <= word;
      primed   <= 1'b1;
    end
  end

endmodule

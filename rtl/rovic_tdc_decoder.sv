`timescale 1ps/1ps

module rovic_tdc_decoder (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [6:0]        phase,
  input  logic [3:0]        count,
  input  logic              sign,
  input  logic              open,
  input  logic [7:0]        setpoint,
  output logic signed [9:0] phase_error
);

  localparam logic signed [9:0] LATE_LIMIT = 10'sd64;

  // No gate within one reference period reaches this many raw steps (4 ns is
  // 207 steps at ff_cold), so a wider difference is a word read below the one
  // before it.
  localparam logic [7:0] WIDEST = 8'd216;

  logic [7:0] whole;
  logic [7:0] code;
  logic [7:0] previous;
  logic       primed;
  logic [2:0] bubble;
  logic [3:0] state;
  logic [8:0] difference;
  logic [7:0] width;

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

  // width of the last gate, modulo 224
  assign difference = {1'b0, code} - {1'b0, previous};
  assign width = difference[8] ? difference[7:0] + 8'd224 : difference[7:0];

  always_comb begin
    if (!enable || !primed || (!open && width > WIDEST))
      phase_error = 10'sd0;
    else if (open)
      phase_error = LATE_LIMIT;
    else if (sign)
      phase_error = $signed({2'b00, width}) - $signed({2'b00, setpoint});
    else
      phase_error = -$signed({2'b00, width}) - $signed({2'b00, setpoint});
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 8'd0;
      primed   <= 1'b0;
    end else if (!enable || open) begin
      // After an open gate the next difference would span several gates and
      // can wrap modulo 224, so the next closed word only primes the decoder.
      primed <= 1'b0;
    end else begin
      previous <= code;
      primed   <= 1'b1;
    end
  end

endmodule

`timescale 1ps/1ps

module tb_decoder;

  `include "tb_common.svh"

  logic              clk = 1'b0;
  logic              rst_n;
  logic              enable = 1'b0;
  logic              restart = 1'b0;
  logic [6:0]        phase = 7'b0101010;
  logic [3:0]        count = 4'd0;
  logic              sign = 1'b1;
  logic              open = 1'b0;
  logic [7:0]        setpoint = 8'd8;
  logic              ignore = 1'b0;
  logic              early = 1'b0;
  logic              at_edge = 1'b0;
  logic              fresh;
  logic              gate_open;
  logic              gate_sign;
  logic              changed;
  logic [7:0]        advance;
  logic signed [9:0] width;
  logic signed [9:0] phase_error;
  logic signed [9:0] loop_error;

  always #(PERIOD / 2) clk = ~clk;

  rovic_tdc_decoder dut (.*);

  function automatic int lowest_bubble_state(input logic [6:0] p);
    for (int b = 0; b < 7; b++)
      if (p[b] == p[(b + 6) % 7])
        return b + ((p[b] != (b % 2 == 1)) ? 7 : 0);
    return -1;
  endfunction

  // enter a word as the previous code, then register the next one on the falling edge
  task automatic gate(input int from, input int to, input bit gate_sign);
    {count, phase} = tdc_word(from);
    open = 1'b0;
    @(negedge clk);
    @(posedge clk);
    #1 {count, phase} = tdc_word(to);
    sign = gate_sign;
    @(negedge clk);
    #1;
  endtask

  initial begin
    int span;
    int expected;

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // every phase state at several counts
    for (int c = 0; c < 16; c += 5) begin
      for (int s = 0; s < 14; s++) begin
        {count, phase} = tdc_word(14 * c + s);
        #1;
        check(dut.state == 4'(s) && dut.code == 8'(14 * c + s),
              $sformatf("count %0d state %0d decoded as state %0d code %0d", c, s, dut.state, dut.code));
      end
    end

    // every phase pattern, bubbles anywhere
    for (int p = 0; p < 128; p++) begin
      phase = 7'(p);
      count = 4'd15;
      #1;
      check(!$isunknown(dut.code) && !$isunknown(phase_error), $sformatf("unknown decode of %b", phase));
      check(int'(dut.state) == lowest_bubble_state(phase) && dut.code < 224,
            $sformatf("pattern %b gave state %0d", phase, dut.state));
    end

    // widths with wrap at 224
    @(posedge clk);
    #1 enable = 1'b1;
    for (int from = 0; from < 224; from += 37) begin
      for (span = 0; span <= 216; span += 12) begin
        gate(from, (from + span) % 224, 1'b1);
        check(phase_error == 10'(span - 8), $sformatf("ref first %0d to %0d gave %0d", from, (from + span) % 224, phase_error));
      end
    end
    gate(220, 5, 1'b1);
    check(phase_error == 10'sd1, "wrap 220 to 5 is 9 steps");
    gate(220, 5, 1'b0);
    check(phase_error == -10'sd17, "div first 9 steps gives -17");
    gate(0, 216, 1'b1);
    check(phase_error == 10'sd208, "widest gate");
    gate(0, 223, 1'b1);
    check(phase_error == 10'sd215, "a word one step below the last is a gate of 223 steps");

    // first valid word after enable only sets the previous code
    @(posedge clk);
    #1 enable = 1'b0;
    @(posedge clk);
    #1 enable = 1'b1;
    sign = 1'b1;
    {count, phase} = tdc_word(100);
    open = 1'b1;
    @(negedge clk);
    #1 check(phase_error == 10'sd64 && gate_open && !fresh, "open word before the first valid word saturates late");
    @(posedge clk);
    #1 open = 1'b0;
    @(negedge clk);
    #1 check(phase_error == 10'sd0 && !fresh && !gate_open, "first valid word gives no error");
    @(posedge clk);
    #1 {count, phase} = tdc_word(130);
    @(negedge clk);
    expected = 30 - 8;
    #1 check(phase_error == 10'(expected) && fresh && width == 10'sd30, "second valid word gives the width");

    // a word open at the falling edge gives the late limit once primed
    @(posedge clk);
    #1 open = 1'b1;
    @(negedge clk);
    #1 check(phase_error == 10'sd64 && gate_open && !fresh, "open gate after a valid word gives the late limit");
    @(posedge clk);
    #1 open = 1'b0;
    {count, phase} = tdc_word(150);
    @(negedge clk);
    #1 check(phase_error == 10'sd0 && !fresh, "word after an open gate only primes");

    // a word that changes after the falling edge is not taken until the next one
    @(posedge clk);
    #1 {count, phase} = tdc_word(160);
    @(negedge clk);
    #1 check(fresh && width == 10'sd10, "ten steps after the primed word");
    {count, phase} = tdc_word(200);
    #1 check(width == 10'sd10, "word presented after the falling edge is held off");

    // a divider restart primes the decoder again
    @(posedge clk);
    #1 restart = 1'b1;
    {count, phase} = tdc_word(210);
    @(negedge clk);
    @(posedge clk);
    #1 restart = 1'b0;
    {count, phase} = tdc_word(215);
    @(negedge clk);
    #1 check(!fresh && phase_error == 10'sd0, "first word after a restart only primes");
    @(posedge clk);
    #1 {count, phase} = tdc_word(5);
    @(negedge clk);
    #1 check(fresh && width == 10'sd14, "restart then 14 steps across the wrap");

    // ring advance between the words of successive falling edges, open or not
    @(posedge clk);
    #1 {count, phase} = tdc_word(210);
    open = 1'b1;
    @(negedge clk);
    @(posedge clk);
    #1 {count, phase} = tdc_word(3);
    @(negedge clk);
    #1 check(advance == 8'd17 && gate_open && changed, "open word 17 steps on across the wrap");
    @(posedge clk);
    #1 {count, phase} = tdc_word(200);
    @(negedge clk);
    #1 check(advance == 8'd197 && changed, "open word 197 steps on");
    @(posedge clk);
    @(negedge clk);
    #1 check(advance == 8'd0 && !changed, "no new word");
    open = 1'b0;

    // words taken as early, or not used, at the start of acquisition
    @(posedge clk);
    #1 {count, phase} = tdc_word(20);
    open = 1'b1;
    early = 1'b1;
    @(negedge clk);
    #1 check(loop_error == -10'sd64 && phase_error == 10'sd64 && gate_open, "open word read as early gives the early limit");
    @(posedge clk);
    #1 open = 1'b0;
    @(negedge clk);
    @(posedge clk);
    #1 {count, phase} = tdc_word(230 % 224);
    @(negedge clk);
    #1 check(loop_error == -10'sd64 && phase_error == 10'sd202 && fresh && width == 10'sd210, "a gate of nearly a period read as early");
    early = 1'b0;
    at_edge = 1'b1;
    #1 check(loop_error == -10'sd8 && phase_error == 10'sd202, "a gate read as div on its reference edge gives minus the set point");
    at_edge = 1'b0;
    ignore = 1'b1;
    #1 check(loop_error == 10'sd0 && phase_error == 10'sd202 && fresh, "an ignored word gives no error");
    @(posedge clk);
    #1 ignore = 1'b0;
    early = 1'b0;
    open = 1'b1;
    @(negedge clk);
    #1 check(loop_error == 10'sd64 && phase_error == 10'sd64, "open word saturates late again once early is released");

    finish_test("decoder");
  end

endmodule

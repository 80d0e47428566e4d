  localparam int PERIOD = 4000;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ps: %s", $time, what);
    end
  endtask

  task automatic finish_test(input string name);
    if (failures == 0) begin
      $display("PASS %s: %0d checks, 0 failures", name, checks);
      $finish;
    end else
      $fatal(1, "FAIL %s: %0d checks, %0d failures", name, checks, failures);
  endtask

  // GRO word for a code 0..223: p0..p6 start at 0,1,0,1,0,1,0, stage
  // (s - 1) mod 7 flips at step s, and the counter steps as p0 rises
  function automatic logic [10:0] tdc_word(input int code);
    logic [6:0] phase;
    int state;
    phase = 7'b0101010;
    state = code % 14;
    for (int k = 1; k <= state; k++)
      phase[(k - 1) % 7] = ~phase[(k - 1) % 7];
    return {4'(code / 14 + (state != 0)), phase};
  endfunction

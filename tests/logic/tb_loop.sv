`timescale 1ps/1ps

module tb_loop;

  `include "tb_common.svh"
  `include "tb_top.svh"

  localparam real GAIN_STEPS = 0.1;
  localparam int  PRESET_CODE = 512;

  real phase;
  real gro;
  int  held_code;

  // behavioural oscillator, divider and GRO: phase is div lateness in raw steps
  task automatic run_loop(input int free_code, input int cycles, input int settle, input string name);
    real worst;
    int  worst_error;
    worst = 0.0;
    worst_error = 0;
    phase = 8.0 + 12.0;
    gro = 0.0;
    held_code = dac_code;
    for (int n = 0; n < cycles; n++) begin
      phase = phase + GAIN_STEPS * (free_code - held_code);
      held_code = dac_code;
      gro = gro + ((phase >= 0.0) ? phase : -phase);
      present($rtoi($floor(gro)) % 224, phase >= 0.0);
      @(negedge clk);
      #1;
      if (n >= settle) begin
        if ((phase > 8.0 ? phase - 8.0 : 8.0 - phase) > worst)
          worst = phase > 8.0 ? phase - 8.0 : 8.0 - phase;
        if ((dut.phase_error < 0 ? -dut.phase_error : dut.phase_error) > worst_error)
          worst_error = dut.phase_error < 0 ? -dut.phase_error : dut.phase_error;
      end
      if (n % 10 == 0)
        $display("%s cycle %0d: phase %0.2f steps, TDC error %0d, dac_code %0d", name, n, phase, dut.phase_error, dac_code);
      @(posedge clk);
      #1;
    end
    $display("%s: from cycle %0d, worst TDC error %0d steps, worst phase %0.3f steps from the set point",
             name, settle, worst_error, worst);

    // the dither moves the code by one LSB at random, which walks the phase by up to half a step
    check(worst_error <= 1, $sformatf("%s: TDC error above 1 step after cycle %0d", name, settle));
    check(worst <= 1.5, $sformatf("%s: phase more than 1.5 steps off after cycle %0d", name, settle));
  endtask

  task automatic start_track();
    write_register(0, 0);
    write_register(1, 16);
    write_register(0, 4'b1001);
    @(posedge clk);
    #1;
  endtask

  initial begin
    start_reset();

    start_track();
    run_loop(PRESET_CODE, 240, 160, "preset code");

    start_track();
    run_loop(PRESET_CODE + 6, 240, 160, "code 6 off");

    finish_test("loop");
  end

endmodule

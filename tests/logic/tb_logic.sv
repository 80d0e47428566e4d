`timescale 1ps/1ps

module tb_logic;

  `include "tb_common.svh"
  `include "tb_top.svh"

  int gro = 0;

  // one reference cycle with a gate of the given width, closed before the falling edge
  task automatic cycle(input int width, input bit sign);
    gro = (gro + width) % 224;
    present(gro, sign);
    @(negedge clk);
    #1;
  endtask

  task automatic start_track(input int preset_band, input int preset_code);
    write_register(0, 0);
    write_register(2, preset_band);
    write_register(3, preset_code % 256);
    write_register(4, preset_code / 256);
    write_register(0, 4'b1001);
    check(div_restart == 1'b1, "divider held until the sequencer sees run");
    @(posedge clk);
    #1;
    check(div_restart == 1'b0, "divider released on the load edge");
    check(band == 4'(preset_band) && dac_code == 10'(preset_code), "band and code loaded");
    check(dut.filter.gain_mul == dut.gain_mul_preset, "gain multiplier loaded");
  endtask

  initial begin
    logic last_swap;
    int   code_before;

    start_reset();

    // swap toggles every cycle
    last_swap = tdc_swap;
    repeat (16) begin
      @(posedge clk);
      #1 check(tdc_swap != last_swap, "tdc_swap did not toggle");
      last_swap = tdc_swap;
    end

    // divider modes, registered while the divider is held
    write_register(1, 12);
    #1 check(div_sel == 2'b01, "div_sel waits for the edge after the write");
    @(posedge clk);
    #1 check(div_sel == 2'b00, "div_sel for N 12");
    write_register(1, 16);
    @(posedge clk);
    #1 check(div_sel == 2'b10, "div_sel for N 16");
    write_register(1, 14);
    @(posedge clk);
    #1 check(div_sel == 2'b01, "div_sel for N 14");

    // the code changes only when its high byte is written
    write_register(3, 44);
    @(posedge clk);
    #1 check(dac_code == 10'd512, $sformatf("low byte alone moved dac_code to %0d", dac_code));
    write_register(4, 1);
    @(posedge clk);
    #1 check(dac_code == 10'd300, $sformatf("both bytes gave dac_code %0d, not 300", dac_code));

    // track start, late div raises the code
    start_track(5, 300);
    repeat (20) cycle(12, 1'b1);
    @(posedge clk);
    #1 check(dac_code > 10'd303, $sformatf("+4 step error left dac_code at %0d", dac_code));
    $display("+4 steps for 20 cycles: dac_code 300 -> %0d", dac_code);

    // early div lowers it
    start_track(5, 300);
    repeat (20) cycle(4, 1'b1);
    @(posedge clk);
    #1 check(dac_code < 10'd297, $sformatf("-4 step error left dac_code at %0d", dac_code));
    $display("-4 steps for 20 cycles: dac_code 300 -> %0d", dac_code);

    // frozen integrator keeps only the proportional part
    write_register(5, 32);
    start_track(5, 300);
    write_register(0, 4'b1101);
    repeat (20) cycle(12, 1'b1);
    @(posedge clk);
    #1 check(dac_code == 10'd304, $sformatf("frozen integrator gave dac_code %0d", dac_code));

    // gate still open at the falling edge
    start_track(5, 300);
    repeat (4) cycle(8, 1'b1);
    check(dut.phase_error == 10'sd0, "on the set point");
    @(posedge clk);
    #1 code_before = dac_code;
    tdc_open = 1'b1;
    tdc_phase = 7'b0110110;
    @(negedge clk);
    #1 check(dut.phase_error == 10'sd64, $sformatf("open gate gave %0d", dut.phase_error));
    #500;
    gro = (gro + 70) % 224;
    present(gro, 1'b1);
    @(posedge clk);
    #1 code_before = dac_code;
    @(negedge clk);
    #1 check(dut.phase_error == 10'sd0, $sformatf("word after the open gate gave %0d instead of only priming", dut.phase_error));
    @(posedge clk);
    #1 check(int'(dac_code) - code_before >= 32, $sformatf("open gate moved dac_code by %0d", int'(dac_code) - code_before));
    cycle(8, 1'b1);
    check(dut.phase_error == 10'sd0, "back on the set point");

    // the proportional path holds the same product for a second cycle
    @(posedge clk);
    #1 check(int'(dac_code) - code_before >= 32,
             $sformatf("open gate moved dac_code by %0d in the second cycle", int'(dac_code) - code_before));

    // A gate that closed just before the falling edge has a new word on the
    // pins, but its strobe has not latched yet, so it still reads as open.
    @(posedge clk);
    #1 gro = (gro + 30) % 224;
    present(gro, 1'b1);
    tdc_open = 1'b1;
    @(negedge clk);
    #1 check(dut.phase_error == 10'sd64 && dut.gate_open, $sformatf("gate not yet latched gave %0d", dut.phase_error));
    #200 tdc_open = 1'b0;
    @(posedge clk);
    #1 cycle(8, 1'b1);
    check(dut.phase_error == 10'sd0 && !dut.fresh, "the latched word after it only primes");
    cycle(8, 1'b1);
    check(dut.phase_error == 10'sd0 && dut.fresh, "back on the set point after the late strobe");

    // unsupported N
    write_register(0, 0);
    write_register(1, 13);
    write_register(0, 1);
    repeat (2) @(posedge clk);
    #1 check(error && error_code == 2'd1 && !lock && div_restart, "N 13 with run gives error 1");
    write_register(1, 16);
    repeat (2) @(posedge clk);
    #1 check(error && error_code == 2'd1, "error holds until a new run");
    write_register(0, 0);
    write_register(0, 1);
    repeat (2) @(posedge clk);
    #1 check(!error && error_code == 2'd0, "new run clears the error");
    check(div_restart && band == 4'd5 && dac_code == 10'd300, "search waits for the references with the divider held");

    finish_test("logic");
  end

endmodule

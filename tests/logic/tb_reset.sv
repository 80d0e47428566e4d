`timescale 1ps/1ps

module tb_reset;

  `include "tb_common.svh"
  `include "tb_top.svh"

  function automatic int unknown_bits();
    logic [21:0] outputs;
    int total;
    outputs = {tdc_swap, div_restart, div_sel, band, dac_code, lock, error, error_code};
    total = 0;
    for (int i = 0; i < 22; i++)
      if ($isunknown(outputs[i]))
        total++;
    return total;
  endfunction

  initial begin
    // inputs unknown through reset to show that nothing leaks to the outputs
    tdc_phase = 'x;
    tdc_count = 'x;
    tdc_sign  = 'x;
    tdc_open  = 'x;
    wr_addr   = 'x;
    wr_data   = 'x;

    #1 rst_n = 1'b0;
    #10;
    check(unknown_bits() == 0, $sformatf("%0d unknown output bits in reset", unknown_bits()));

    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(unknown_bits() == 0, $sformatf("%0d unknown output bits after two clocks", unknown_bits()));
    $display("unknown_outputs = %0d", unknown_bits());

    // reset values
    check(dac_code == 10'd512, "dac_code reset value");
    check(band == 4'd8, "band reset value");
    check(div_sel == 2'b01, "div_sel for NDIV 14");
    check(div_restart == 1'b1, "divider held in IDLE");
    check({lock, error, error_code} == 4'b0000, "status reset values");
    check(dut.gain == 8'd29 && dut.setpoint == 8'd8 && dut.lock_window == 8'd3,
          "GAIN, SETPOINT and LOCKWIN reset values");
    check(dut.gain_mul_preset == 8'd64, "GAINMUL reset value");

    repeat (8) begin
      @(posedge clk);
      #1 check(unknown_bits() == 0, "unknown output bit while idle");
    end

    finish_test("reset");
  end

endmodule

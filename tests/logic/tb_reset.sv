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
    int waited;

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
    check(dut.ctrl == 4'd0 && dut.ndiv == 8'd14 && dut.band_preset == 4'd8 && dut.code_preset == 10'd512,
          "CTRL, NDIV, BAND and CODE reset values");
    check(dut.presets_ok && dut.ndiv_ok, "reset presets accepted");
    check(dut.filter.gain_mul == 8'd64 && dut.filter.integrator_code == 10'd512, "filter reset values");
    check(dut.sequencer.state == 0 && !dut.sequencer.settled, "sequencer idle and waiting for the references");

    repeat (4) begin
      @(posedge clk);
      #1 check(unknown_bits() == 0, "unknown output bit while idle");
    end

    // run while the references settle, with the TDC inputs still unknown
    @(negedge clk);
    wr_en = 1'b1;
    wr_addr = 4'd0;
    wr_data = 8'd1;
    @(posedge clk);
    #1 wr_en = 1'b0;
    waited = 0;
    while (!dut.sequencer.settled && waited < 100) begin
      @(posedge clk);
      #1 check(unknown_bits() == 0, "unknown output bit while the references settle");
      waited++;
    end
    check(waited >= 4 && dut.sequencer.settled, $sformatf("run written %0d cycles before the reference wait ended", waited));
    check(div_restart && !lock && !error, "divider held while the references settle");

    finish_test("reset");
  end

endmodule

`timescale 1ps/1ps

module tb_sequencer;

  `include "tb_common.svh"
  `include "tb_top.svh"
  `include "tb_plant.svh"

  localparam int  REFERENCE_WAIT = 16;
  localparam int  LOCK_BUDGET = 300;
  localparam real G_DESIGN = 0.108;

  bit plant_on = 1'b0;
  int cycles = 0;
  int lock_with_error = 0;
  int reset_release = 0;
  int carry_targets[5] = '{505, 508, 512, 515, 519};

  always @(posedge clk) begin
    cycles++;
    if (plant_on)
      #1 plant_cycle($realtime - 1.0);
  end

  always @(negedge clk)
    if (lock && error)
      lock_with_error++;

  task automatic corner(input real center, input real slope, input real step);
    plant_center = center;
    plant_ratio = 0.94;
    plant_slope = slope;
    plant_step = step;
    plant_drift = 0.0;
    plant_stopped = 1'b0;
    plant_kick = 0.0;
    plant_fall_rate = 0.02;
    plant_delay = 60.0;
    plant_release = 0.0;
  endtask

  // reset, then run from the band search at N
  task automatic cold_start(input int n);
    plant_on = 1'b0;
    plant_reset();
    start_reset();
    reset_release = cycles - 2;
    plant_on = 1'b1;
    write_register(1, n);
    write_register(0, 1);
  endtask

  // cycles from reset release until lock or error, or -1 at the limit
  task automatic wait_status(input int limit, output int taken);
    taken = -1;
    repeat (limit) begin
      @(posedge clk);
      #2;
      if (lock || error) begin
        taken = cycles - reset_release;
        return;
      end
    end
  endtask

  task automatic expect_lock(input string name, input int n);
    int   taken;
    real  expected;
    real  gain;
    int   code;
    wait_status(REFERENCE_WAIT + 1500, taken);
    code = dut.filter.integrator_code;
    gain = plant_gain(band, code, n);
    expected = 64.0 * G_DESIGN / gain;
    $display("%s: lock %0b error %0b code %0d after %0d cycles (%0d after the reference wait), band %0d code %0d, GAINMUL %0d against %0.1f",
             name, lock, error, error_code, taken, taken - REFERENCE_WAIT, band, code, dut.filter.gain_mul, expected);
    check(lock && !error, $sformatf("%s: no lock", name));
    check(taken >= 0 && taken - REFERENCE_WAIT <= LOCK_BUDGET,
          $sformatf("%s: lock %0d cycles after the reference wait, budget %0d", name, taken - REFERENCE_WAIT, LOCK_BUDGET));
    check(dut.filter.gain_mul >= 0.85 * expected && dut.filter.gain_mul <= 1.15 * expected,
          $sformatf("%s: GAINMUL %0d outside 15%% of %0.1f", name, dut.filter.gain_mul, expected));
    check(code >= 200 && code <= 820, $sformatf("%s: locked code %0d far outside 256 to 767", name, code));
  endtask

  // plant centre that puts 4.0 GHz at a code of a band
  function automatic real center_for(input int band_code, input int code);
    return 4.0e9 / (0.94 ** (band_code - 8)) / (1.0 + 5.4e-4 * (code - 512));
  endfunction

  task automatic expect_clear_of_carry(input string name);
    int code;
    expect_lock(name, 16);
    code = dut.filter.integrator_code;
    check(code <= 512 - 32 || code >= 512 + 32,
          $sformatf("%s: locked code %0d within 32 codes of the major carry", name, code));
  endtask

  task automatic expect_error(input string name, input int code, input int limit);
    int taken;
    wait_status(limit, taken);
    $display("%s: lock %0b error %0b code %0d after %0d cycles, band %0d", name, lock, error, error_code, taken, band);
    check(error && error_code == 2'(code) && !lock, $sformatf("%s: expected error %0d", name, code));
    repeat (50) begin
      @(posedge clk);
      #2 check(!lock && error, $sformatf("%s: lock rose or the error cleared after the error", name));
    end
  endtask

  // lock held for a while with no error
  task automatic hold_lock(input string name, input int count);
    int dropped = 0;
    repeat (count) begin
      @(posedge clk);
      #2 if (!lock || error) dropped++;
    end
    check(dropped == 0, $sformatf("%s: lock dropped %0d times while held", name, dropped));
  endtask

  initial begin
    int taken;
    int start;

    // each N at the typical fit, with the rail falling at 20 codes/ns
    corner(4.0e9, 5.4e-4, 26.7);
    cold_start(16);
    expect_lock("tt N 16", 16);
    hold_lock("tt N 16", 200);
    corner(4.0e9, 5.4e-4, 26.7);
    cold_start(14);
    expect_lock("tt N 14", 14);
    corner(4.0e9, 5.4e-4, 26.7);
    cold_start(12);
    expect_lock("tt N 12", 12);

    // divider delay from a few ps to more than one oscillator period
    corner(4.0e9, 5.4e-4, 26.7);
    plant_delay = 5.0;
    cold_start(14);
    expect_lock("divider delay 5 ps", 14);
    corner(4.0e9, 5.4e-4, 26.7);
    plant_delay = 320.0;
    cold_start(14);
    expect_lock("divider delay 320 ps", 14);

    // the ring most of a period on at every release, so the first div edge comes ahead of its reference edge
    corner(4.0e9, 5.4e-4, 26.7);
    plant_release = 0.85;
    cold_start(16);
    expect_lock("first div edge early at tt", 16);
    corner(3.6e9, 3.2e-4, 38.5);
    plant_release = 0.9;
    cold_start(12);
    expect_lock("first div edge early at ss_hot", 12);

    // loop gain near both ends of the multiplier's range (about 19 and 200)
    corner(4.0e9, 2.5e-3, 26.7);
    cold_start(16);
    expect_lock("high loop gain", 16);
    corner(4.0e9, 2.33e-4, 26.7);
    cold_start(16);
    expect_lock("low loop gain", 16);

    // slow corner, low gain and a long raw step
    corner(3.6e9, 3.2e-4, 38.5);
    cold_start(14);
    expect_lock("ss_hot N 14", 14);

    // fast corner, 3.0 GHz falls in the slowest band
    corner(4.6e9, 6.0e-4, 19.0);
    cold_start(12);
    expect_lock("ff_cold N 12", 12);

    // reachable only near code 271 of band 15
    corner(5.32e9, 5.4e-4, 19.0);
    cold_start(12);
    expect_lock("end band near its low code", 12);
    check(band == 4'd15, "end band case did not pick band 15");

    // reachable only near code 700 of band 0
    corner(2.21e9, 5.4e-4, 26.7);
    cold_start(16);
    expect_lock("end band near its high code", 16);
    check(band == 4'd0, "end band case did not pick band 0");

    // trim right after a code step down, with the rail falling at 4.8 codes/ns
    corner(4.0e9, 5.4e-4, 26.7);
    plant_fall_rate = 0.0048;
    cold_start(16);
    expect_lock("trim with a slow falling rail", 16);

    // target within the carry guard in the first band found
    foreach (carry_targets[i]) begin
      corner(center_for(8, carry_targets[i]), 5.4e-4, 26.7);
      cold_start(16);
      expect_clear_of_carry($sformatf("band 8 code %0d", carry_targets[i]));
    end
    corner(center_for(0, 516), 5.4e-4, 26.7);
    cold_start(16);
    expect_clear_of_carry("band 0 code 516");
    check(band == 4'd1, "carry guard from band 0 did not move to band 1");
    corner(center_for(15, 505), 5.4e-4, 26.7);
    cold_start(16);
    expect_clear_of_carry("band 15 code 505");
    check(band == 4'd14, "carry guard from band 15 did not move to band 14");

    // neighbouring bands 330 codes away, then 9 codes away, so the first band is kept
    corner(4.0e9 / (1.0 + 5.4e-4 * (508 - 512)), 5.4e-4, 26.7);
    plant_ratio = 0.85;
    cold_start(16);
    expect_lock("carry guard, neighbours outside the window", 16);
    check(band == 4'd8 && dut.filter.integrator_code >= 480 && dut.filter.integrator_code < 544,
          "neighbours outside the window: band 8 not kept");
    corner(4.0e9 / (1.0 + 5.4e-4 * (508 - 512)), 5.4e-4, 26.7);
    plant_ratio = 0.995;
    cold_start(16);
    expect_lock("carry guard, neighbours within the guard", 16);
    check(dut.filter.integrator_code >= 480 && dut.filter.integrator_code < 544,
          "neighbours within the guard: first band not kept");

    // every band too fast, then every band too slow
    corner(7.0e9, 5.4e-4, 26.7);
    cold_start(12);
    expect_error("target below every band", 2, REFERENCE_WAIT + 1500);
    corner(1.5e9, 5.4e-4, 26.7);
    cold_start(16);
    expect_error("target above every band", 2, REFERENCE_WAIT + 1500);

    // gain of the wrong sign and gain too small for any multiplier
    corner(4.0e9, -5.4e-4, 26.7);
    cold_start(16);
    expect_error("negative gain", 3, REFERENCE_WAIT + 1500);
    corner(4.0e9, 0.5e-4, 26.7);
    cold_start(16);
    expect_error("gain below range", 3, REFERENCE_WAIT + 1500);

    // drift after lock in band 0 until the integrator reaches the rail
    corner(2.21e9, 5.4e-4, 26.7);
    cold_start(16);
    expect_lock("before drift", 16);
    plant_drift = -2.0e-5;
    start = cycles;
    while (!error && cycles - start < 20000) begin
      @(posedge clk);
      #2;
    end
    $display("drift to the rail: error %0b code %0d after %0d cycles of drift, band %0d", error, error_code, cycles - start, band);
    check(error && error_code == 2'd2 && !lock, "drift to the rail: expected error 2");

    // stopped oscillator: the gates stay open and lock falls
    corner(4.0e9, 5.4e-4, 26.7);
    cold_start(16);
    expect_lock("before the stop", 16);
    plant_stopped = 1'b1;
    start = cycles;
    while (lock && cycles - start < 20) begin
      @(posedge clk);
      #2;
    end
    $display("stopped oscillator: lock fell after %0d cycles", cycles - start);
    check(!lock && cycles - start <= 7, "lock held on a stopped oscillator");

    // phase kick of about 60 raw steps: lock falls and returns
    corner(4.0e9, 5.4e-4, 26.7);
    cold_start(16);
    expect_lock("before the kick", 16);
    plant_kick = -60.0 * 26.7e-12 * 4.0e9;
    start = cycles;
    while (lock && cycles - start < 20) begin
      @(posedge clk);
      #2;
    end
    check(!lock, "lock held through a 60-step phase kick");
    while (!lock && !error && cycles - start < 600) begin
      @(posedge clk);
      #2;
    end
    $display("phase kick: lock back after %0d cycles, error %0b", cycles - start, error);
    check(lock && !error, "no lock again after the phase kick");

    // NDIV written while locked restarts the sequence at the new N
    write_register(1, 14);
    @(posedge clk);
    #2 check(!lock, "lock held through an NDIV write");
    start = cycles;
    while (!lock && !error && cycles - start < 1000) begin
      @(posedge clk);
      #2;
    end
    $display("NDIV write while locked: lock again at N 14 after %0d cycles, div_sel %b", cycles - start, div_sel);
    check(lock && div_sel == 2'b01, "no lock at N 14 after the NDIV write");

    // track presets out of range give error 1 and no lock
    plant_on = 1'b0;
    start_reset();
    write_register(8, 10);
    write_register(0, 4'b1001);
    repeat (4) @(posedge clk);
    #2 check(error && error_code == 2'd1 && !lock && div_restart, "GAINMUL 10 in track mode gives error 1");
    write_register(0, 0);
    write_register(8, 64);
    write_register(3, 1000 % 256);
    write_register(4, 1000 / 256);
    write_register(0, 4'b1001);
    repeat (4) @(posedge clk);
    #2 check(error && error_code == 2'd1 && !lock, "CODE 1000 in track mode gives error 1");
    write_register(0, 0);
    write_register(3, 0);
    write_register(4, 2);
    write_register(2, 8'h1F);
    write_register(0, 4'b1001);
    repeat (4) @(posedge clk);
    #2 check(error && error_code == 2'd1 && !lock, "BAND 31 in track mode gives error 1");
    write_register(0, 0);
    write_register(2, 8);
    write_register(0, 4'b1001);
    repeat (4) @(posedge clk);
    #2 check(!error && !div_restart && dut.filter.gain_mul == 8'd64, "good presets start track mode");

    check(lock_with_error == 0, $sformatf("lock high with error on %0d edges", lock_with_error));
    finish_test("sequencer");
  end

endmodule

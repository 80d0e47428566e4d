`timescale 1ps/1ps

module tb_dither;

  `include "tb_common.svh"

  localparam int  POINTS = 4096;
  localparam real FREF = 250.0e6;

  // largest line of the code spectrum, as a sine amplitude in codes, 1 to 100 MHz and 1 to 25 MHz
  localparam real LINE_LIMIT = 0.1;
  localparam real LOW_LINE_LIMIT = 0.04;

  logic              clk = 1'b0;
  logic              rst_n;
  logic              enable = 1'b0;
  logic              load = 1'b0;
  logic              freeze = 1'b0;
  logic [9:0]        hold_code = 10'd512;
  logic [9:0]        load_code = 10'd512;
  logic [7:0]        load_gain_mul = 8'd64;
  logic [7:0]        gain = 8'd32;
  logic signed [9:0] phase_error = 10'sd0;
  logic [9:0]        integrator_code;
  logic [9:0]        dac_code;

  real samples[POINTS];
  real real_part[POINTS];
  real imaginary_part[POINTS];

  always #(PERIOD / 2) clk = ~clk;

  rovic_loop_filter dut (.*);

  // Hann-windowed spectrum of samples[], magnitudes as sine amplitudes into real_part[]
  task automatic spectrum();
    real mean;
    real window_sum;
    int  bits;
    int  reversed;
    mean = 0.0;
    for (int k = 0; k < POINTS; k++)
      mean += samples[k] / POINTS;
    window_sum = 0.0;
    bits = $clog2(POINTS);
    for (int k = 0; k < POINTS; k++) begin
      real w;
      w = 0.5 - 0.5 * $cos(2.0 * 3.14159265358979 * k / POINTS);
      window_sum += w;
      reversed = 0;
      for (int b = 0; b < bits; b++)
        if (k & (1 << b))
          reversed |= 1 << (bits - 1 - b);
      real_part[reversed] = (samples[k] - mean) * w;
      imaginary_part[reversed] = 0.0;
    end
    for (int size = 2; size <= POINTS; size *= 2) begin
      for (int first = 0; first < POINTS; first += size) begin
        for (int j = 0; j < size / 2; j++) begin
          real angle;
          real c;
          real s;
          real tr;
          real ti;
          int  top;
          int  bottom;
          angle = -2.0 * 3.14159265358979 * j / size;
          c = $cos(angle);
          s = $sin(angle);
          top = first + j;
          bottom = top + size / 2;
          tr = real_part[bottom] * c - imaginary_part[bottom] * s;
          ti = real_part[bottom] * s + imaginary_part[bottom] * c;
          real_part[bottom] = real_part[top] - tr;
          imaginary_part[bottom] = imaginary_part[top] - ti;
          real_part[top] = real_part[top] + tr;
          imaginary_part[top] = imaginary_part[top] + ti;
        end
      end
    end
    for (int k = 0; k < POINTS / 2; k++)
      real_part[k] = $sqrt(real_part[k] ** 2 + imaginary_part[k] ** 2) / (window_sum / 2.0);
  endtask

  task automatic largest_line(input real low, input real high, output real amplitude, output real frequency);
    amplitude = 0.0;
    frequency = 0.0;
    for (int k = 1; k < POINTS / 2; k++) begin
      real f;
      f = k * FREF / POINTS;
      if (f >= low && f <= high && real_part[k] > amplitude) begin
        amplitude = real_part[k];
        frequency = f;
      end
    end
  endtask

  // undithered first-order modulator, to show that the spectrum finds its tone
  task automatic plain_modulator(input int fraction);
    int residue;
    residue = 0;
    for (int k = 0; k < POINTS; k++) begin
      residue += fraction;
      samples[k] = 512.0 + (residue >= 4096);
      if (residue >= 4096)
        residue -= 4096;
    end
  endtask

  // integrator at 512 plus fraction / 4096, set by one cycle of error, then the code recorded
  task automatic measure(input int fraction, input int error, input int gain_value, input int multiplier);
    real mean;
    real amplitude;
    real frequency;
    real low_amplitude;
    real low_frequency;
    @(negedge clk);
    load = 1'b1;
    load_code = 10'd512;
    load_gain_mul = 8'(multiplier);
    gain = 8'(gain_value);
    enable = 1'b1;
    @(negedge clk);
    load = 1'b0;
    repeat (2) @(negedge clk);
    phase_error = 10'(error);
    @(negedge clk);
    phase_error = 10'sd0;
    repeat (8) @(negedge clk);
    check(dut.integrator == {10'd512, 12'(fraction)},
          $sformatf("integrator %h, not 512 and %0d / 4096", dut.integrator, fraction));
    mean = 0.0;
    for (int k = 0; k < POINTS; k++) begin
      @(negedge clk);
      samples[k] = real'(dac_code);
      mean += samples[k] / POINTS;
    end
    spectrum();
    largest_line(1.0e6, 100.0e6, amplitude, frequency);
    largest_line(1.0e6, 25.0e6, low_amplitude, low_frequency);
    $display("fraction %0d / 4096: mean code %0.4f, largest line %0.4f code at %0.1f MHz, below 25 MHz %0.4f code at %0.1f MHz",
             fraction, mean, amplitude, frequency / 1.0e6, low_amplitude, low_frequency / 1.0e6);
    check(mean > 512.0 + fraction / 4096.0 - 0.01 && mean < 512.0 + fraction / 4096.0 + 0.01,
          $sformatf("fraction %0d: mean code %0.4f", fraction, mean));
    check(amplitude <= LINE_LIMIT, $sformatf("fraction %0d: line of %0.4f code at %0.1f MHz", fraction, amplitude, frequency / 1.0e6));
    check(low_amplitude <= LOW_LINE_LIMIT,
          $sformatf("fraction %0d: line of %0.4f code at %0.1f MHz", fraction, low_amplitude, low_frequency / 1.0e6));
  endtask

  initial begin
    real amplitude;
    real frequency;

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // known answer: 96/1024 without dither repeats every 32 cycles, a line of 0.185 code at 23.4 MHz
    plain_modulator(384);
    spectrum();
    largest_line(1.0e6, 100.0e6, amplitude, frequency);
    $display("undithered 96/1024: largest line %0.4f code at %0.2f MHz", amplitude, frequency / 1.0e6);
    check(amplitude > 0.17 && amplitude < 0.20 && frequency > 23.0e6 && frequency < 23.8e6,
          "spectrum misses the tone of the undithered modulator");

    measure(384, 1, 192, 64);
    measure(100, 1, 50, 64);
    measure(7, 1, 7, 32);
    measure(1000, 1, 250, 128);
    measure(1365, 1, 240, 182);
    measure(2048, 4, 128, 128);

    finish_test("dither");
  end

endmodule

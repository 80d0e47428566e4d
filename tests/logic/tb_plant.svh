  // Oscillator, regulator, divider, gate and GRO around the logic, one
  // reference cycle at a time. Times are in ps. The word and tdc_open that the
  // logic registers on the falling edge are worked out at each rising edge
  // from the events before that falling edge.

  real plant_center    = 4.0e9;
  real plant_ratio     = 0.94;
  real plant_slope     = 5.4e-4;
  real plant_step      = 26.7;
  real plant_delay     = 60.0;
  real plant_release   = 0.0;
  real plant_rise_tau  = 1600.0;
  real plant_fall_rate = 0.02;
  real plant_drift     = 0.0;
  bit  plant_stopped   = 1'b0;
  real plant_kick      = 0.0;

  localparam real GATE_RESET  = 30.0;
  localparam real GATE_STROBE = 80.0;

  real rail;
  real divider_cycles;
  int  div_count;
  bit  released;
  real pending_div[0:7];
  int  pending_count;
  real gro_phase;
  bit  ref_set;
  bit  div_set;
  bit  gate_busy;
  bit  ref_first;
  real open_time;
  real reset_until;
  bit  latch_pending;
  real latch_time;
  int  latch_word;
  bit  latch_sign;
  int  word_now;
  bit  sign_now;

  function automatic real plant_frequency(input int band_code, input real code);
    real f;
    f = plant_center * (plant_ratio ** (band_code - 8)) * (1.0 + plant_slope * (code - 512.0));
    return f < 1.0e8 ? 1.0e8 : f;
  endfunction

  function automatic int plant_divide();
    case (div_sel)
      2'b00:   return 12;
      2'b01:   return 14;
      2'b10:   return 16;
      default: return 0;
    endcase
  endfunction

  // loop gain in raw steps a cycle a code at a band and code
  function automatic real plant_gain(input int band_code, input real code, input int n);
    return n * (1.0e12 / plant_frequency(band_code, code) - 1.0e12 / plant_frequency(band_code, code + 1.0)) / plant_step;
  endfunction

  task automatic plant_reset();
    rail = 512.0;
    divider_cycles = 0.0;
    div_count = 0;
    released = 1'b0;
    pending_count = 0;
    gro_phase = 0.0;
    ref_set = 1'b0;
    div_set = 1'b0;
    gate_busy = 1'b0;
    ref_first = 1'b0;
    open_time = 0.0;
    reset_until = -1.0;
    latch_pending = 1'b0;
    word_now = 0;
    sign_now = 1'b1;
  endtask

  task automatic plant_latch(input real t);
    if (latch_pending && latch_time <= t) begin
      word_now = latch_word;
      sign_now = latch_sign;
      latch_pending = 1'b0;
    end
  endtask

  task automatic plant_edge(input real t, input bit is_ref);
    plant_latch(t);
    if (t < reset_until)
      return;
    if (!ref_set && !div_set) begin
      // the strobe clears when the next gate opens
      if (latch_pending) begin
        word_now = latch_word;
        sign_now = latch_sign;
        latch_pending = 1'b0;
      end
      open_time = t;
      ref_first = is_ref;
      gate_busy = 1'b1;
    end
    if (is_ref)
      ref_set = 1'b1;
    else
      div_set = 1'b1;
    if (ref_set && div_set) begin
      gro_phase = gro_phase + (t - open_time) / plant_step;
      latch_word = int'($floor(gro_phase)) % 224;
      latch_sign = ref_first;
      latch_time = t + GATE_STROBE;
      latch_pending = 1'b1;
      gate_busy = 1'b0;
      ref_set = 1'b0;
      div_set = 1'b0;
      reset_until = t + GATE_RESET;
    end
  endtask

  // one reference cycle from the rising edge at t_rise
  task automatic plant_cycle(input real t_rise);
    real target;
    real settled;
    real f;
    real period_osc;
    real start_cycles;
    real t_fall;
    real t_next;
    int  n;
    int  k;
    bit  open_at_fall;
    int  word_at_fall;
    bit  sign_at_fall;
    real events[0:8];
    bit  kinds[0:8];
    int  event_count;

    t_fall = t_rise + PERIOD / 2.0;
    t_next = t_rise + PERIOD;

    // regulator, a pole rising and a slew limit falling
    target = real'(dac_code);
    settled = target + (rail - target) * $exp(-PERIOD / plant_rise_tau);
    if (target < rail && rail - settled > plant_fall_rate * PERIOD)
      settled = rail - plant_fall_rate * PERIOD;
    rail = settled;
    plant_center = plant_center * (1.0 + plant_drift);

    // divider
    n = plant_divide();
    if (div_restart || n == 0) begin
      released = 1'b0;
      divider_cycles = 0.0;
      div_count = 0;
      pending_count = 0;
    end else begin
      // the ring's own phase at the release, in oscillator cycles
      if (!released) begin
        released = 1'b1;
        divider_cycles = plant_release;
        div_count = 0;
      end
      divider_cycles = divider_cycles + plant_kick;
      plant_kick = 0.0;
      if (!plant_stopped) begin
        f = plant_frequency(band, rail);
        period_osc = 1.0e12 / f;
        start_cycles = divider_cycles;
        divider_cycles = divider_cycles + PERIOD / period_osc;
        while ((div_count + 1) * n <= divider_cycles) begin
          div_count++;
          pending_div[pending_count] = t_rise + ((div_count * n) - start_cycles) * period_osc + plant_delay;
          pending_count++;
        end
      end
    end

    // gate events of this cycle, in time order
    events[0] = t_rise;
    kinds[0] = 1'b1;
    event_count = 1;
    while (pending_count > 0 && pending_div[0] < t_next) begin
      events[event_count] = pending_div[0];
      kinds[event_count] = 1'b0;
      event_count++;
      for (int j = 1; j < pending_count; j++)
        pending_div[j - 1] = pending_div[j];
      pending_count--;
    end

    k = 0;
    while (k < event_count && events[k] < t_fall) begin
      plant_edge(events[k], kinds[k]);
      k++;
    end
    plant_latch(t_fall);
    open_at_fall = gate_busy || latch_pending;
    word_at_fall = word_now;
    sign_at_fall = sign_now;
    while (k < event_count) begin
      plant_edge(events[k], kinds[k]);
      k++;
    end

    {tdc_count, tdc_phase} = tdc_word(word_at_fall);
    tdc_sign = sign_at_fall;
    tdc_open = open_at_fall;
  endtask

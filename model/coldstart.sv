`timescale 1us / 1fs

module coldstart;
  localparam int MAX_POINTS = 64;

  // block figures, set by the bench before go
  real period_us;
  real c_store_pf, det_pf;
  real rise_v, fall_v;
  real delay_tau0_us, delay_knee_v_per_us;
  real stop_us;
  real det_high_na;
  int points;
  real pump_v [MAX_POINTS];
  real pump_na [MAX_POINTS];
  real det_na [MAX_POINTS];

  // conditions of the run
  real load_na, preset_v;
  bit go;

  // state
  real vout;
  bit ready, running, pending;
  real ready_due_us, stop_due_us;
  real crossing_slope_v_per_us, crossing_delay_us;
  int rises;
  real first_rise_us, first_slope_v_per_us, first_delay_us;
  event stepped;

  function automatic real line(real v, real v0, real y0, real v1, real y1);
    return y0 + (y1 - y0) * (v - v0) / (v1 - v0);
  endfunction

  // table segment that holds v, an end segment beyond the table
  function automatic int segment(real v);
    int index = 0;
    while (index < points - 2 && v > pump_v[index + 1])
      index++;
    return index;
  endfunction

  // Beyond its points a table follows its end segment, not below zero. The pump's current is
  // concave in VOUT, so the extended segment overstates it above the table and the overshoot
  // is not underestimated. The pump's reverse current is under 0.2 nA, so zero stands for it.
  function automatic real pump_current_na(real v);
    int index = segment(v);
    real current = line(v, pump_v[index], pump_na[index], pump_v[index + 1], pump_na[index + 1]);
    if (v > pump_v[points - 1] && current < 0.0)
      current = 0.0;
    return current;
  endfunction

  function automatic real detector_current_na(real v);
    int index = segment(v);
    real current = line(v, pump_v[index], det_na[index], pump_v[index + 1], det_na[index + 1]);
    if (ready)
      current = det_high_na;
    else if (current < 0.0)
      current = 0.0;
    return current;
  endfunction

  function automatic real detector_delay_us(real slope_v_per_us);
    return delay_tau0_us / (1.0 + slope_v_per_us / delay_knee_v_per_us);
  endfunction

  // nA x us / pF = mV
  function automatic real volts(real current_na, real time_us);
    return current_na * time_us / (c_store_pf + det_pf) * 1e-3;
  endfunction

  // one transfer of the pump, then the load and the detector until the next one
  task automatic step();
    real half_us = period_us / 2.0;
    real now_us = $realtime;
    real pumped, next;

    pumped = vout + (running ? volts(pump_current_na(vout), half_us) : 0.0);
    next = pumped - volts(load_na + detector_current_na(pumped), half_us);
    if (next < 0.0)
      next = 0.0;

    // rising threshold, READY due after the delay at this step's slope
    if (!ready && !pending && vout < rise_v && next >= rise_v) begin
      pending = 1;
      crossing_slope_v_per_us = (next - vout) / half_us;
      crossing_delay_us = detector_delay_us(crossing_slope_v_per_us);
      ready_due_us = now_us + (rise_v - vout) / crossing_slope_v_per_us + crossing_delay_us;
    end else if (pending && next < rise_v) begin
      pending = 0;
    end

    #(half_us);
    vout = next;

    if (pending && $realtime >= ready_due_us) begin
      pending = 0;
      ready = 1;
      stop_due_us = ready_due_us + stop_us;
      if (rises == 0) begin
        first_rise_us = ready_due_us;
        first_slope_v_per_us = crossing_slope_v_per_us;
        first_delay_us = crossing_delay_us;
      end
      rises++;
    end

    if (ready && running && $realtime >= stop_due_us)
      running = 0;

    // falling threshold restarts the ring
    if (ready && vout < fall_v) begin
      ready = 0;
      running = 1;
    end

    -> stepped;
  endtask

  // time zero is the release of the preset
  initial begin
    wait (go);
    vout = preset_v;
    running = 1;
    forever
      step();
  end
endmodule

`timescale 1us / 1fs

module coldstart_tb;
  coldstart model();

  real limit_ms, hold_ms;
  int trace;

  // Icarus reads a malformed real as zero without failing, so the runner writes every value itself.
  task automatic need(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "no +%s", name);
  endtask

  // parameters
  initial begin
    need("period_us", model.period_us);
    need("c_store_pf", model.c_store_pf);
    need("det_pf", model.det_pf);
    need("rise_v", model.rise_v);
    need("fall_v", model.fall_v);
    need("delay_tau0_us", model.delay_tau0_us);
    need("delay_knee_v_per_us", model.delay_knee_v_per_us);
    need("stop_us", model.stop_us);
    need("det_high_na", model.det_high_na);
    need("load_na", model.load_na);
    need("preset_v", model.preset_v);
    need("limit_ms", limit_ms);
    need("hold_ms", hold_ms);

    if (!$value$plusargs("points=%d", model.points))
      $fatal(1, "no +points");
    if (model.points < 2 || model.points > model.MAX_POINTS)
      $fatal(1, "%0d pump points, where 2 to %0d are allowed", model.points, model.MAX_POINTS);
    for (int index = 0; index < model.points; index++) begin
      need($sformatf("pump_v_%0d", index), model.pump_v[index]);
      need($sformatf("pump_na_%0d", index), model.pump_na[index]);
      need($sformatf("det_na_%0d", index), model.det_na[index]);
    end

    if ($test$plusargs("trace")) begin
      trace = $fopen("trace.txt", "w");
      if (trace == 0)
        $fatal(1, "trace.txt can't be opened");
      $fdisplay(trace, "time_us vout ready running");
    end

    model.go = 1;

    // first rise, or the limit
    while (model.rises == 0 && $realtime < limit_ms * 1e3)
      @(model.stepped);

    if (model.rises > 0 && model.first_rise_us <= limit_ms * 1e3) begin
      $display("startup_ms = %.9g", model.first_rise_us * 1e-3);
      $display("slope_v_per_us = %.9g", model.first_slope_v_per_us);
      $display("delay_us = %.9g", model.first_delay_us);
      #(hold_ms * 1e3);
    end else begin
      $display("startup_ms = %.9g", limit_ms);
    end

    if (trace)
      $fclose(trace);
    $finish(0);
  end

  always @(model.stepped)
    if (trace)
      $fdisplay(trace, "%.9g %.9g %0d %0d", $realtime, model.vout, model.ready, model.running);
endmodule

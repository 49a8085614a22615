// ============================================================================
// mulref_model_run.sv  -  calibration run of the model for its bench
// ============================================================================

`timescale 1ns / 1ps

module mulref_model_run;

  localparam realtime ClockPeriod  = 100.0;
  localparam realtime ResetRelease = 2000.0;
  localparam realtime TimeLimit    = 40000.0;
  localparam int      CheckRamp    = 7;
  localparam realtime SleepStart   = 1000.0;
  localparam realtime SleepLength  = 2000.0;
  localparam realtime WakeLimit    = 20000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  real        iout0, iout1, iout2, iout3, ramp_v;
  logic       cmp, ramp_rst, cal_en, pd, ready;
  logic [5:0] trim;

  mulref_model dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .sleep    (sleep),
    .ratio0   (2'd0),
    .ratio1   (2'd1),
    .ratio2   (2'd2),
    .ratio3   (2'd3),
    .iout0    (iout0),
    .iout1    (iout1),
    .iout2    (iout2),
    .iout3    (iout3),
    .ramp_v   (ramp_v),
    .cmp      (cmp),
    .ramp_rst (ramp_rst),
    .cal_en   (cal_en),
    .pd       (pd),
    .ready    (ready),
    .trim     (trim)
  );

  always #(ClockPeriod / 2) clk = !clk;

  // --------------------------------------------------------------------------
  // Check ramp
  // --------------------------------------------------------------------------

  int      releases = 0;
  realtime ready_at = 0.0;
  realtime check_release = 0.0, check_flip = 0.0;
  real     check_ramp_ns = 0.0;

  always @(negedge ramp_rst) begin
    releases++;
    if (releases == CheckRamp) begin
      check_release = $realtime;
      check_ramp_ns = dut.values[dut.Threshold] / dut.slope * 1.0e9;
    end
  end

  always @(posedge cmp) if (releases == CheckRamp && check_flip == 0.0) check_flip = $realtime;

  // --------------------------------------------------------------------------
  // Sleep and wake after ready
  // --------------------------------------------------------------------------

  real        held[4];
  logic [5:0] held_code;
  realtime    wake_start, woken_at;

  function automatic bit all_within(input real limit);
    real now[4] = '{iout0, iout1, iout2, iout3};
    for (int k = 0; k < 4; k++)
      if (now[k] < held[k] * (1.0 - limit) || now[k] > held[k] * (1.0 + limit)) return 1'b0;
    return 1'b1;
  endfunction

  task automatic sleep_and_wake();
    held      = '{iout0, iout1, iout2, iout3};
    held_code = trim;

    #(SleepStart) sleep = 1'b1;
    #1;
    if (pd !== 1'b1) $fatal(1, "model_run: pd is %b in sleep after ready", pd);
    if (iout0 != 0.0 || iout1 != 0.0 || iout2 != 0.0 || iout3 != 0.0)
      $fatal(1, "model_run: outputs %g %g %g %g A in sleep", iout0, iout1, iout2, iout3);

    #(SleepLength - 1.0) sleep = 1'b0;
    wake_start = $realtime;
    fork
      while (!all_within(0.01)) @(iout0 or iout1 or iout2 or iout3);
      #(WakeLimit) $fatal(1, "model_run: outputs not back within 1%% %0.0f ns after wake", WakeLimit);
    join_any
    disable fork;
    woken_at = $realtime;
    if (ready !== 1'b1 || trim !== held_code)
      $fatal(1, "model_run: ready %b and code %0d after wake, code %0d held", ready, trim, held_code);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    #(ResetRelease) rst_n = 1'b1;
    fork
      wait (ready === 1'b1);
      #(TimeLimit) $fatal(1, "model_run: ready not asserted within %0.0f ns", TimeLimit);
    join_any
    if (releases != CheckRamp) $fatal(1, "model_run: %0d ramps where %0d were expected", releases, CheckRamp);
    if (check_flip == 0.0) $fatal(1, "model_run: the check ramp did not flip the comparator");
    if ($isunknown(trim)) $fatal(1, "model_run: trim is unknown after ready");
    ready_at = $realtime;
    sleep_and_wake();

    $display("model_code = %0d", trim);
    $display("model_ramp_us = %.6f", check_ramp_ns * 1.0e-3);
    $display("model_cmp_delay_ns = %.4f", check_flip - check_release - check_ramp_ns);
    $display("model_ready_us = %.4f", (ready_at - ResetRelease) * 1.0e-3);
    $display("model_iout0_a = %.6e", held[0]);
    $display("model_iout3_a = %.6e", held[3]);
    $display("model_wake_us = %.4f", (woken_at - wake_start) * 1.0e-3);
    $finish;
  end

endmodule

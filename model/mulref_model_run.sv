// ============================================================================
// mulref_model_run.sv  -  calibration run of the model for its bench
// ============================================================================

`timescale 1ns / 1ps

module mulref_model_run;

  localparam realtime ClockPeriod  = 100.0;
  localparam realtime ResetRelease = 2000.0;
  localparam realtime TimeLimit    = 40000.0;
  localparam int      CheckRamp    = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        iout0, iout1, iout2, iout3, ramp_v;
  logic       cmp, ramp_rst, cal_en, ready;
  logic [5:0] trim;

  mulref_model dut (
    .clk      (clk),
    .rst_n    (rst_n),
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
    .ready    (ready),
    .trim     (trim)
  );

  always #(ClockPeriod / 2) clk = !clk;

  // --------------------------------------------------------------------------
  // Check ramp
  // --------------------------------------------------------------------------

  int      releases = 0;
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

    $display("model_code = %0d", trim);
    $display("model_ramp_us = %.6f", check_ramp_ns * 1.0e-3);
    $display("model_cmp_delay_ns = %.4f", check_flip - check_release - check_ramp_ns);
    $display("model_ready_us = %.4f", ($realtime - ResetRelease) * 1.0e-3);
    $display("model_iout0_a = %.6e", iout0);
    $display("model_iout3_a = %.6e", iout3);
    $finish;
  end

endmodule

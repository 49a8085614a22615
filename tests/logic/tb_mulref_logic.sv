// ============================================================================
// tb_mulref_logic.sv  -  self-checking calibration bench around the model
// ============================================================================

`timescale 1ns / 1ps

module tb_mulref_logic;

  localparam real Period = 100.0;

  // --------------------------------------------------------------------------
  // Calibration sequence, in clocks
  // --------------------------------------------------------------------------

  localparam int SyncClocks        = 2;
  localparam int WaitClocks        = 40;
  localparam int RampClocks        = 16;
  localparam int DecideClocks      = 2;
  localparam int CheckSettleClocks = 4;
  localparam int CheckRampClocks   = 20;
  localparam int HoldClocks        = 8;
  localparam int ReadyClock        = 214;
  localparam int DecisionEdge      = 16;
  localparam int Ramps             = 7;

  function automatic int settle_clocks(input int bit_index);
    case (bit_index)
      4:       return 10;
      3:       return 8;
      2:       return 6;
      default: return 4;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Model
  // --------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       sleep = 1'b0;
  logic [1:0] ratio0, ratio1, ratio2, ratio3;
  real        iout0, iout1, iout2, iout3;
  real        ramp_v;
  logic       cmp, ramp_rst, cal_en, pd, ready;
  logic [5:0] trim;

  mulref_model model (.*);

  // The clock stops low and restarts on the grid it left.
  bit clock_on = 1'b1;

  always #(Period / 2) if (clock_on || clk) clk = !clk;

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------

  string case_name;
  string sleep_case;
  int    reset_clock;
  int    hold_clocks;
  int    clock_limit;

  initial begin
    if (!$value$plusargs("case=%s", case_name))        case_name = "unnamed";
    if (!$value$plusargs("sleep=%s", sleep_case))      sleep_case = "none";
    if (!$value$plusargs("reset_clock=%d", reset_clock)) reset_clock = 0;
    if (!$value$plusargs("hold_clocks=%d", hold_clocks)) hold_clocks = 300;
    if (!$value$plusargs("clock_limit=%d", clock_limit)) clock_limit = 2000;
  end

  // --------------------------------------------------------------------------
  // Model parameters
  // --------------------------------------------------------------------------

  // Icarus has no case on strings, so names are looked up in a table.
  localparam int Parameters = 17;

  string parameter_names[Parameters] = '{
    "dac_line_a", "dac_unit_gain", "dac_fixed_units",
    "dac_bit0_units", "dac_bit1_units", "dac_bit2_units", "dac_bit3_units", "dac_bit4_units", "dac_bit5_units",
    "mirror_gain", "replica_gain", "output_unit_gain", "ramp_cap_f", "threshold_v", "cmp_delay_s", "cmp_slope_v_per_s",
    "wake_s"
  };
  real parameter_values[Parameters];

  real dac_line, unit_gain, fixed_units, mirror_gain, replica_gain;
  real output_unit_gain, ramp_cap, threshold, cmp_delay, cmp_slope, wake_ns;
  real bit_units[6];

  function automatic bit read_parameters(input string path);
    int    file, index;
    bit    found[Parameters];
    string line, name;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR %s: cannot open %s", case_name, path);
      return 1'b0;
    end
    while ($fgets(line, file) > 0) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      if ($sscanf(line, "%s %f", name, value) != 2) continue;
      index = -1;
      for (int k = 0; k < Parameters; k++) if (parameter_names[k] == name) index = k;
      if (index < 0) begin
        $display("ERROR %s: unknown parameter %s in %s", case_name, name, path);
        $fclose(file);
        return 1'b0;
      end
      parameter_values[index] = value;
      found[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < Parameters; k++) if (!found[k]) begin
      $display("ERROR %s: %s missing from %s", case_name, parameter_names[k], path);
      return 1'b0;
    end
    dac_line         = parameter_values[0];
    unit_gain        = parameter_values[1];
    fixed_units      = parameter_values[2];
    for (int b = 0; b < 6; b++) bit_units[b] = parameter_values[3 + b];
    mirror_gain      = parameter_values[9];
    replica_gain     = parameter_values[10];
    output_unit_gain = parameter_values[11];
    ramp_cap         = parameter_values[12];
    threshold        = parameter_values[13];
    cmp_delay        = parameter_values[14];
    cmp_slope        = parameter_values[15];
    wake_ns          = parameter_values[16] * 1e9;
    return 1'b1;
  endfunction

  // --------------------------------------------------------------------------
  // Expected figures
  // --------------------------------------------------------------------------

  function automatic real line_current(input logic [5:0] code);
    real units = fixed_units;
    for (int b = 0; b < 6; b++) if (code[b]) units += bit_units[b];
    return mirror_gain * dac_line * unit_gain * units;
  endfunction

  function automatic real slope(input logic [5:0] code);
    return replica_gain * line_current(code) / ramp_cap;
  endfunction

  function automatic real output_current(input logic [5:0] code, input logic [1:0] ratio);
    return output_unit_gain * line_current(code) * (1 + ratio);
  endfunction

  // Release to the comparator's rising edge, in ns
  function automatic real crossing_ns(input logic [5:0] code);
    return (threshold / slope(code) + cmp_delay * $sqrt(cmp_slope / slope(code))) * 1e9;
  endfunction

  function automatic bit flipped_by_decision(input logic [5:0] code);
    return crossing_ns(code) < DecisionEdge * Period;
  endfunction

  // Largest code whose comparator has not flipped by the decision edge
  function automatic int ideal_code();
    for (int code = 63; code >= 0; code--)
      if (!flipped_by_decision(6'(code))) return code;
    return 0;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int checks, failures, unknown_outputs;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // --------------------------------------------------------------------------
  // Unknown outputs
  // --------------------------------------------------------------------------

  // Logic outputs are checked on every change, and every output on a 25 ns
  // grid that stays off the whole nanoseconds on which clock and reset change.
  bit    watching = 1'b0;
  string reported[$];

  function automatic bit bad_real(input real value);
    return value != value || value > 1.0e300 || value < 0.0;
  endfunction

  task automatic note_unknown(input string output_name, input string shown);
    unknown_outputs++;
    foreach (reported[k]) if (reported[k] == output_name) return;
    reported.push_back(output_name);
    $display("UNKNOWN %s: %s is %s at %0.3f ns", case_name, output_name, shown, $realtime);
  endtask

  task automatic sample_logic();
    if ($isunknown(cmp))      note_unknown("cmp", $sformatf("%b", cmp));
    if ($isunknown(ramp_rst)) note_unknown("ramp_rst", $sformatf("%b", ramp_rst));
    if ($isunknown(cal_en))   note_unknown("cal_en", $sformatf("%b", cal_en));
    if ($isunknown(pd))       note_unknown("pd", $sformatf("%b", pd));
    if ($isunknown(ready))    note_unknown("ready", $sformatf("%b", ready));
    if ($isunknown(trim))     note_unknown("trim", $sformatf("%b", trim));
  endtask

  task automatic sample_reals();
    if (bad_real(iout0))  note_unknown("iout0", $sformatf("%g", iout0));
    if (bad_real(iout1))  note_unknown("iout1", $sformatf("%g", iout1));
    if (bad_real(iout2))  note_unknown("iout2", $sformatf("%g", iout2));
    if (bad_real(iout3))  note_unknown("iout3", $sformatf("%g", iout3));
    if (bad_real(ramp_v)) note_unknown("ramp_v", $sformatf("%g", ramp_v));
  endtask

  always @(cmp or ramp_rst or cal_en or pd or ready or trim) if (watching) sample_logic();

  initial begin
    #2.5;
    forever begin
      if (watching) begin
        sample_logic();
        sample_reals();
      end
      #25;
    end
  end

  // --------------------------------------------------------------------------
  // Clock limit
  // --------------------------------------------------------------------------

  int clocks;

  always @(posedge clk) begin
    clocks++;
    if (clocks > clock_limit) begin
      $display("LIMIT %s: no result within %0d clocks", case_name, clock_limit);
      $finish(0);
    end
  end

  // --------------------------------------------------------------------------
  // Edge log, counted from reset release
  // --------------------------------------------------------------------------

  // Outputs change on a rising edge and are logged half a period later, so
  // entry k holds the state after edge k and entry 0 the state at release.
  bit         logging = 1'b0;
  int         edge_count;
  logic [5:0] trim_log[$];
  logic       ramp_rst_log[$], cal_en_log[$], pd_log[$], ready_log[$];
  real        release_times[$], reset_times[$], cmp_rise_times[$];
  int         pd_search_rises;

  task automatic start_log();
    edge_count = 0;
    trim_log.delete();
    ramp_rst_log.delete();
    cal_en_log.delete();
    pd_log.delete();
    ready_log.delete();
    release_times.delete();
    reset_times.delete();
    cmp_rise_times.delete();
    trim_log.push_back(trim);
    ramp_rst_log.push_back(ramp_rst);
    cal_en_log.push_back(cal_en);
    pd_log.push_back(pd);
    ready_log.push_back(ready);
    pd_search_rises = 0;
    logging = 1'b1;
  endtask

  always @(posedge clk) if (logging) edge_count++;

  always @(negedge clk) if (logging) begin
    trim_log.push_back(trim);
    ramp_rst_log.push_back(ramp_rst);
    cal_en_log.push_back(cal_en);
    pd_log.push_back(pd);
    ready_log.push_back(ready);
  end

  always @(negedge ramp_rst) if (logging) release_times.push_back($realtime);
  always @(posedge ramp_rst) if (logging) reset_times.push_back($realtime);
  always @(posedge cmp)      if (logging) cmp_rise_times.push_back($realtime);

  // --------------------------------------------------------------------------
  // Power-down
  // --------------------------------------------------------------------------

  // The outputs are off while pd is high and for the wake time after it
  // falls. pd may rise during a search only before the core has woken, which
  // is on the edge after SYNC.
  bit      slept = 1'b0;
  realtime pd_rise = -1.0, pd_fall = -1.0, ready_rise = -1.0;

  always @(pd) begin
    if (pd === 1'b1) begin
      slept   = 1'b1;
      pd_rise = $realtime;
      if (logging && ready !== 1'b1 && edge_count > SyncClocks) pd_search_rises++;
    end else if (pd === 1'b0 && slept) pd_fall = $realtime;
  end

  always @(posedge ready) ready_rise = $realtime;

  function automatic bit outputs_off();
    return pd !== 1'b0 || (slept && $realtime < pd_fall + wake_ns);
  endfunction

  function automatic real expected_output(input logic [5:0] code, input logic [1:0] ratio);
    return outputs_off() ? 0.0 : output_current(code, ratio);
  endfunction

  function automatic bit outputs_are(input real want0, want1, want2, want3);
    return close(iout0, want0) && close(iout1, want1) && close(iout2, want2) && close(iout3, want3);
  endfunction

  function automatic bit outputs_zero();
    return outputs_are(0.0, 0.0, 0.0, 0.0);
  endfunction

  function automatic bit outputs_held(input logic [5:0] code);
    return outputs_are(output_current(code, ratio0), output_current(code, ratio1),
                       output_current(code, ratio2), output_current(code, ratio3));
  endfunction

  // Changes of the logic outputs while a window is watched
  bit quiet = 1'b0;
  int quiet_changes;

  always @(cmp or ramp_rst or cal_en or pd or ready or trim) if (quiet) quiet_changes++;

  // --------------------------------------------------------------------------
  // Outputs against the parameters, at every falling clock edge
  // --------------------------------------------------------------------------

  int  output_errors, ramp_errors, cmp_errors;
  real last_release;

  always @(negedge ramp_rst) last_release = $realtime;

  always @(negedge clk) if (watching && !$isunknown({trim, ramp_rst, cal_en, pd})) begin
    real want, tolerance;
    if (!outputs_are(expected_output(trim, ratio0), expected_output(trim, ratio1),
                     expected_output(trim, ratio2), expected_output(trim, ratio3))) begin
      if (output_errors == 0)
        $display("FAIL %s: outputs %g %g %g %g A at code %0d and ratios %0d %0d %0d %0d, pd %b, %0.3f ns", case_name,
                 iout0, iout1, iout2, iout3, trim, ratio0, ratio1, ratio2, ratio3, pd, $realtime);
      output_errors++;
    end

    // The model may advance ramp_v in steps, so 2 ns of ramp are allowed.
    want      = ramp_rst ? 0.0 : slope(trim) * ($realtime - last_release) * 1e-9;
    tolerance = ramp_rst ? 1e-9 : slope(trim) * 2e-9;
    if (ramp_v < want - tolerance || ramp_v > want + tolerance) begin
      if (ramp_errors == 0)
        $display("FAIL %s: ramp_v %g V, expected %g V, at %0.3f ns", case_name, ramp_v, want, $realtime);
      ramp_errors++;
    end

    if ((ramp_rst || !cal_en) && cmp !== 1'b0) begin
      if (cmp_errors == 0)
        $display("FAIL %s: cmp %b with ramp_rst %b and cal_en %b at %0.3f ns", case_name, cmp, ramp_rst, cal_en, $realtime);
      cmp_errors++;
    end
  end

  function automatic bit close(input real got, input real want);
    return got >= want * (1 - 1e-9) && got <= want * (1 + 1e-9);
  endfunction

  // --------------------------------------------------------------------------
  // Sequence and decisions of one calibration
  // --------------------------------------------------------------------------

  // Icarus crashes on the size of a queue in an automatic task, so these are static.
  int final_code = -1;
  int ready_edge = -1;
  int release_edges[$], reset_edges[$], cal_en_edges[$], ready_edges[$];

  // A calibration released in sleep has the core down and cal_en low until
  // the edge after SYNC, where both wake.
  task automatic check_calibration(input string label, input bit asleep);
    int         want_release, ramp_length, cal_changes, pd_misses;
    logic [5:0] code, trial, after, want_after;
    real        crossing, rise;
    bit         risen;

    release_edges.delete();
    reset_edges.delete();
    cal_en_edges.delete();
    ready_edges.delete();
    for (int e = 1; e < ramp_rst_log.size(); e++) begin
      if (ramp_rst_log[e - 1] === 1'b1 && ramp_rst_log[e] === 1'b0) release_edges.push_back(e);
      if (ramp_rst_log[e - 1] === 1'b0 && ramp_rst_log[e] === 1'b1) reset_edges.push_back(e);
      if (cal_en_log[e - 1] !== cal_en_log[e]) cal_en_edges.push_back(e);
      if (ready_log[e - 1] !== ready_log[e]) ready_edges.push_back(e);
    end

    // Counts and states at release
    cal_changes = asleep ? 2 : 1;
    check(trim_log[0] === 6'b100000, $sformatf("%s: code %b at reset release, expected 100000", label, trim_log[0]));
    check(ramp_rst_log[0] === 1'b1 && cal_en_log[0] === !asleep && pd_log[0] === asleep && ready_log[0] === 1'b0,
          $sformatf("%s: ramp_rst %b, cal_en %b, pd %b, ready %b at reset release", label,
                    ramp_rst_log[0], cal_en_log[0], pd_log[0], ready_log[0]));
    check(release_edges.size() == Ramps && reset_edges.size() == Ramps,
          $sformatf("%s: %0d ramp releases and %0d ramp resets, expected %0d", label, release_edges.size(), reset_edges.size(), Ramps));
    check(cal_en_edges.size() == cal_changes,
          $sformatf("%s: cal_en changed %0d times, expected %0d", label, cal_en_edges.size(), cal_changes));
    check(ready_edges.size() == 1, $sformatf("%s: ready changed %0d times, expected once", label, ready_edges.size()));

    // Power-down until the core wakes, then none until ready
    if (asleep && cal_en_edges.size() > 0)
      check(cal_en_edges[0] == SyncClocks + 1 && cal_en_log[SyncClocks + 1] === 1'b1,
            $sformatf("%s: cal_en changed to %b at edge %0d, expected a rise at edge %0d", label,
                      cal_en_log[cal_en_edges[0]], cal_en_edges[0], SyncClocks + 1));
    pd_misses = 0;
    for (int e = 0; e < ReadyClock && e < pd_log.size(); e++)
      if (pd_log[e] !== (asleep && e <= SyncClocks)) pd_misses++;
    check(pd_misses == 0, $sformatf("%s: pd off its expected level after %0d of edges 0 to %0d", label, pd_misses, ReadyClock - 1));
    check(pd_search_rises == 0, $sformatf("%s: pd rose %0d times between the wake and ready", label, pd_search_rises));

    // Ramp timing
    want_release = SyncClocks + WaitClocks;
    for (int k = 0; k < Ramps && k < release_edges.size(); k++) begin
      ramp_length = k < Ramps - 1 ? RampClocks : CheckRampClocks;
      check(release_edges[k] == want_release,
            $sformatf("%s: ramp %0d released at edge %0d, expected %0d", label, k, release_edges[k], want_release));
      if (k < reset_edges.size())
        check(reset_edges[k] - release_edges[k] == ramp_length,
              $sformatf("%s: ramp %0d held released for %0d clocks, expected %0d", label, k, reset_edges[k] - release_edges[k], ramp_length));
      if (k < Ramps - 1 && k + 1 < release_edges.size() && k < reset_edges.size())
        check(release_edges[k + 1] - reset_edges[k] == DecideClocks + (k < Ramps - 2 ? settle_clocks(4 - k) : CheckSettleClocks),
              $sformatf("%s: %0d clocks from the end of ramp %0d to the next release, expected %0d", label,
                        release_edges[k + 1] - reset_edges[k], k, DecideClocks + (k < Ramps - 2 ? settle_clocks(4 - k) : CheckSettleClocks)));
      want_release += ramp_length + DecideClocks + (k < Ramps - 2 ? settle_clocks(4 - k) : CheckSettleClocks);
    end
    if (cal_en_edges.size() > 0) begin
      int cal_off = cal_en_edges[cal_en_edges.size() - 1];
      check(cal_off == ReadyClock - HoldClocks,
            $sformatf("%s: cal_en last changed at edge %0d, expected a fall at %0d", label, cal_off, ReadyClock - HoldClocks));
      if (reset_edges.size() == Ramps)
        check(cal_off == reset_edges[Ramps - 1],
              $sformatf("%s: cal_en fell at edge %0d, the check ramp ended at %0d", label, cal_off, reset_edges[Ramps - 1]));
    end
    ready_edge = ready_edges.size() > 0 ? ready_edges[0] : -1;
    check(ready_edge == ReadyClock, $sformatf("%s: ready rose at edge %0d, expected %0d", label, ready_edge, ReadyClock));

    // Trials and decisions, each taken two clocks after its ramp ends
    code = 6'd0;
    for (int k = 0; k < Ramps - 1 && k < release_edges.size(); k++) begin
      int bit_index   = 5 - k;
      int decide_edge = (k < reset_edges.size() ? reset_edges[k] : release_edges[k] + RampClocks) + DecideClocks;
      int changed     = -1;
      trial = code | 6'(1 << bit_index);
      check(trim_log[release_edges[k]] === trial,
            $sformatf("%s: trial code %0d for bit %0d, expected %0d", label, trim_log[release_edges[k]], bit_index, trial));
      for (int e = release_edges[k]; e < decide_edge && e < trim_log.size(); e++)
        if (changed < 0 && trim_log[e] !== trim_log[release_edges[k]]) changed = e;
      check(changed < 0, $sformatf("%s: code changed at edge %0d, during the trial of bit %0d", label, changed, bit_index));
      if (decide_edge >= trim_log.size()) begin
        check(1'b0, $sformatf("%s: no decision of bit %0d", label, bit_index));
        break;
      end
      after      = trim_log[decide_edge];
      want_after = flipped_by_decision(trial) ? code : trial;
      if (bit_index > 0) want_after |= 6'(1 << (bit_index - 1));
      check(after === want_after,
            $sformatf("%s: code %0d after the decision of bit %0d, expected %0d (trial %0d crosses %0.3f ns after release)",
                      label, after, bit_index, want_after, trial, crossing_ns(trial)));
      code = (after >> bit_index) << bit_index;
    end

    // Comparator against the parameters, on every ramp
    for (int k = 0; k < release_times.size() && k < reset_times.size(); k++) begin
      code     = trim_log[release_edges.size() > k ? release_edges[k] : 0];
      crossing = crossing_ns(code);
      risen    = 1'b0;
      foreach (cmp_rise_times[r])
        if (cmp_rise_times[r] > release_times[k] && cmp_rise_times[r] <= reset_times[k]) begin
          risen = 1'b1;
          rise  = cmp_rise_times[r] - release_times[k];
        end
      if (release_times[k] + crossing < reset_times[k])
        check(risen && rise > crossing - 0.005 && rise < crossing + 0.005,
              $sformatf("%s: comparator of ramp %0d rose %0.3f ns after release, expected %0.3f ns at code %0d",
                        label, k, risen ? rise : -1.0, crossing, code));
      else
        check(!risen, $sformatf("%s: comparator of ramp %0d rose %0.3f ns after release, expected no crossing before %0.3f ns",
                                 label, k, rise, reset_times[k] - release_times[k]));
    end

    // Final code
    final_code = ready_edge > 0 ? trim_log[ready_edge] : trim;
    check(final_code == ideal_code(), $sformatf("%s: final code %0d, ideal code %0d", label, final_code, ideal_code()));
    if (release_edges.size() == Ramps)
      check(trim_log[release_edges[Ramps - 1]] === 6'(final_code),
            $sformatf("%s: check ramp at code %0d, final code %0d", label, trim_log[release_edges[Ramps - 1]], final_code));
  endtask

  // --------------------------------------------------------------------------
  // Reset
  // --------------------------------------------------------------------------

  task automatic check_reset_state(input string when, input bit asleep);
    check(trim === 6'b100000 && ramp_rst === 1'b1 && cal_en === !asleep && pd === asleep && ready === 1'b0 &&
          cmp === 1'b0 && ramp_v == 0.0,
          $sformatf("%s: trim %b, ramp_rst %b, cal_en %b, pd %b, ready %b, cmp %b, ramp_v %g", when,
                    trim, ramp_rst, cal_en, pd, ready, cmp, ramp_v));
    if (asleep) check(outputs_zero(), $sformatf("%s: outputs %g %g %g %g A with the core down", when, iout0, iout1, iout2, iout3));
  endtask

  // Reset is released 20 ns before a rising edge, clear of the clock gate.
  task automatic release_reset();
    @(negedge clk);
    #30;
    start_log();
    rst_n = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Sleep
  // --------------------------------------------------------------------------

  localparam int      SleepSearchClock = 100;
  localparam int      PulseSearchClock = 120;
  localparam int      ToggleFirstClock = 10;
  localparam int      ToggleLastClock  = 205;
  localparam int      SleepClocks      = 100;
  localparam int      ResetSleepClocks = 20;
  localparam realtime PulseLength      = 40.0;
  localparam realtime StoppedTime      = 50000.0;

  int gated_edges;

  always @(posedge model.sar.gclk) gated_edges++;

  function automatic bit known_sleep_case();
    return sleep_case == "none" || sleep_case == "before_ready" || sleep_case == "after_ready" ||
           sleep_case == "clock_stopped" || sleep_case == "short_pulse" || sleep_case == "toggle_search" ||
           sleep_case == "reset_running" || sleep_case == "reset_stopped";
  endfunction

  // Sleep changes 30 ns after a falling edge, clear of both clock edges.
  task automatic sleep_between_edges(input logic level);
    @(negedge clk);
    #30;
    sleep = level;
  endtask

  task automatic stop_clock();
    clock_on = 1'b0;
    wait (clk === 1'b0);
  endtask

  task automatic watch_quiet(input string label, input realtime length);
    quiet_changes = 0;
    quiet = 1'b1;
    #(length);
    quiet = 1'b0;
    check(quiet_changes == 0, $sformatf("%s: %0d changes of the logic outputs in %0.0f us", label, quiet_changes, length * 1e-3));
  endtask

  task automatic check_asleep(input string label, input logic [5:0] code);
    check(pd === 1'b1 && ready === 1'b1 && trim === code && cal_en === 1'b0,
          $sformatf("%s: pd %b, ready %b, code %0d, cal_en %b, code %0d held", label, pd, ready, trim, cal_en, code));
    check(outputs_zero(), $sformatf("%s: outputs %g %g %g %g A with the core down", label, iout0, iout1, iout2, iout3));
  endtask

  // Called as sleep falls. The outputs must still be off 10 ns before the
  // wake time and back 10 ns after it.
  task automatic check_wake(input string label, input logic [5:0] code);
    #1;
    check(pd === 1'b0, $sformatf("%s: pd %b 1 ns after sleep fell", label, pd));
    if (pd !== 1'b0) return;
    #(pd_fall + wake_ns - 10.0 - $realtime);
    check(outputs_zero(), $sformatf("%s: outputs %g %g %g %g A 10 ns before the wake time", label, iout0, iout1, iout2, iout3));
    #20;
    check(outputs_held(code), $sformatf("%s: outputs %g %g %g %g A 10 ns after the wake time, code %0d", label,
                                        iout0, iout1, iout2, iout3, code));
    check(ready === 1'b1 && trim === code, $sformatf("%s: ready %b and code %0d after wake, code %0d held", label, ready, trim, code));
  endtask

  // Toggle widths of 3 to 514 ns from a fixed LFSR, from sub-clock pulses to
  // several clocks, so that sleep moves around every state of the search.
  int toggles;

  task automatic toggle_sleep();
    logic [15:0] lfsr = 16'hace1;
    toggles = 0;
    wait (edge_count == ToggleFirstClock);
    while (edge_count < ToggleLastClock) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      #(3 + lfsr[8:0]);
      sleep = !sleep;
      toggles++;
    end
    sleep = 1'b0;
  endtask

  task automatic sleep_in_search();
    if (sleep_case == "before_ready") begin
      wait (edge_count == SleepSearchClock);
      #37;
      sleep = 1'b1;
    end else if (sleep_case == "short_pulse") begin
      wait (edge_count == PulseSearchClock);
      #30;
      sleep = 1'b1;
      #(PulseLength);
      sleep = 1'b0;
    end else if (sleep_case == "toggle_search") toggle_sleep();
  endtask

  // A reset in sleep keeps the core down until the clock has run through SYNC,
  // and the new search then powers it down again at ready.
  task automatic reset_in_sleep(input logic [5:0] code);
    string label = sleep_case == "reset_running" ? "reset in sleep" : "reset in sleep, clock stopped";

    sleep_between_edges(1'b1);
    #1;
    check_asleep(label, code);

    if (sleep_case == "reset_running") begin
      repeat (ResetSleepClocks) @(negedge clk);
      #37;
      rst_n = 1'b0;
      logging = 1'b0;
      #1;
      check_reset_state($sformatf("%s, 1 ns", label), 1'b1);
      repeat (3) @(negedge clk);
      check_reset_state($sformatf("%s, 3 clocks", label), 1'b1);
      release_reset();
    end else begin
      stop_clock();
      #1000;
      rst_n = 1'b0;
      logging = 1'b0;
      #1;
      check_reset_state($sformatf("%s, 1 ns", label), 1'b1);
      watch_quiet($sformatf("%s, in reset", label), StoppedTime);
      rst_n = 1'b1;
      #1;
      check_reset_state($sformatf("%s, released", label), 1'b1);
      watch_quiet($sformatf("%s, released", label), StoppedTime);
      check_reset_state($sformatf("%s, 50 us after release", label), 1'b1);
      start_log();
      clock_on = 1'b1;
    end

    wait (ready === 1'b1);
    repeat (2) @(negedge clk);
    check_calibration(label, 1'b1);
    check(final_code == code, $sformatf("%s: code %0d after the new search, %0d before", label, final_code, code));
    check(pd === 1'b1 && pd_rise == ready_rise,
          $sformatf("%s: pd %b after ready, rose at %0.3f ns, ready at %0.3f ns", label, pd, pd_rise, ready_rise));
    check(outputs_zero(), $sformatf("%s: outputs %g %g %g %g A after ready in sleep", label, iout0, iout1, iout2, iout3));
    logging = 1'b0;

    sleep_between_edges(1'b0);
    check_wake($sformatf("%s, wake", label), 6'(final_code));
  endtask

  task automatic sleep_after_ready(input logic [5:0] code);
    if (sleep_case == "before_ready") begin
      check(pd_rise == ready_rise, $sformatf("sleep before ready: pd rose at %0.3f ns, ready at %0.3f ns", pd_rise, ready_rise));
      check_asleep("sleep before ready, after the hold", code);
      sleep_between_edges(1'b0);
      check_wake("wake after a sleep before ready", code);

    end else if (sleep_case == "after_ready") begin
      sleep_between_edges(1'b1);
      #1;
      check_asleep("sleep after ready, 1 ns", code);
      gated_edges = 0;
      repeat (SleepClocks) @(negedge clk);
      check_asleep($sformatf("sleep after ready, %0d clocks", SleepClocks), code);
      check(gated_edges == 0, $sformatf("sleep after ready: %0d gated clock edges", gated_edges));
      sleep_between_edges(1'b0);
      check_wake("wake after ready", code);

    end else if (sleep_case == "clock_stopped") begin
      stop_clock();
      #1000;
      sleep = 1'b1;
      #1;
      check_asleep("sleep with the clock stopped, 1 ns", code);
      watch_quiet("sleep with the clock stopped", StoppedTime);
      check_asleep("sleep with the clock stopped, 50 us", code);
      sleep = 1'b0;
      check_wake("wake with the clock stopped", code);
      #10000;
      gated_edges = 0;
      clock_on = 1'b1;
      repeat (SleepClocks) @(negedge clk);
      check(gated_edges == 0 && trim === code && ready === 1'b1 && pd === 1'b0 && outputs_held(code),
            $sformatf("clock restarted after wake: %0d gated edges, code %0d, ready %b, pd %b, code %0d held",
                      gated_edges, trim, ready, pd, code));

    end else if (sleep_case == "short_pulse") begin
      sleep_between_edges(1'b1);
      #(PulseLength / 2);
      check_asleep("40 ns sleep after ready, 20 ns", code);
      #(PulseLength / 2);
      sleep = 1'b0;
      check_wake("wake from a 40 ns sleep", code);

    end else if (sleep_case == "toggle_search") begin
      check(toggles > 20, $sformatf("sleep toggled %0d times during the search", toggles));

    end else if (sleep_case == "reset_running" || sleep_case == "reset_stopped") reset_in_sleep(code);
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  string      path;
  logic [5:0] held_code;
  string      hold_fault;

  initial begin
    rst_n  = 1'b0;
    ratio0 = 2'd0;
    ratio1 = 2'd1;
    ratio2 = 2'd2;
    ratio3 = 2'd3;
    #1;
    watching = 1'b1;

    if (!$value$plusargs("mulref_params=%s", path)) begin
      $display("ERROR %s: no +mulref_params", case_name);
      $finish(0);
    end
    if (!read_parameters(path)) $finish(0);
    if (!known_sleep_case()) begin
      $display("ERROR %s: unknown sleep case %s", case_name, sleep_case);
      $finish(0);
    end

    // Power-up reset
    check_reset_state("power-up reset, 1 ns", 1'b0);
    repeat (3) @(negedge clk);
    check_reset_state("power-up reset, 3 clocks", 1'b0);
    release_reset();

    // Sleep during the search
    fork
      sleep_in_search();
    join_none

    // Second reset in the middle of the search
    if (reset_clock > 0) begin
      wait (edge_count == reset_clock);
      #37;
      rst_n = 1'b0;
      logging = 1'b0;
      #1;
      check_reset_state($sformatf("reset at clock %0d, 1 ns", reset_clock), 1'b0);
      repeat (3) @(negedge clk);
      check_reset_state($sformatf("reset at clock %0d, 3 clocks", reset_clock), 1'b0);
      release_reset();
    end

    wait (ready === 1'b1);
    repeat (2) @(negedge clk);
    check_calibration(reset_clock > 0 ? "after second release" : "calibration", 1'b0);

    // Code held with the clock gated
    logging     = 1'b0;
    held_code   = trim;
    gated_edges = 0;
    hold_fault  = "";
    for (int n = 1; n <= hold_clocks && hold_fault == ""; n++) begin
      @(negedge clk);
      if (n % 100 == 0) begin
        #10;
        {ratio0, ratio1, ratio2, ratio3} = {ratio1, ratio2, ratio3, ratio0};
      end
      if (trim !== held_code || ready !== 1'b1 || cal_en !== 1'b0 || ramp_rst !== 1'b1)
        hold_fault = $sformatf("hold: trim %0d, ready %b, cal_en %b, ramp_rst %b after %0d clocks, code %0d held",
                               trim, ready, cal_en, ramp_rst, n, held_code);
    end
    check(hold_fault == "", hold_fault);
    check(gated_edges == 0, $sformatf("hold: %0d gated clock edges in %0d clocks", gated_edges, hold_clocks));

    // Sleep after ready
    sleep_after_ready(held_code);

    // Outputs sampled over the whole run
    check(output_errors == 0, $sformatf("%0d samples of iout0 to iout3 off the parameters", output_errors));
    check(ramp_errors == 0, $sformatf("%0d samples of ramp_v off the parameters", ramp_errors));
    check(cmp_errors == 0, $sformatf("%0d samples of cmp high with the ramp reset or disabled", cmp_errors));

    $display("CASE %s checks = %0d failures = %0d unknown_outputs = %0d code = %0d ideal = %0d ready_clock = %0d clocks = %0d",
             case_name, checks, failures, unknown_outputs, final_code, ideal_code(), ready_edge, clocks);
    $finish(0);
  end

endmodule

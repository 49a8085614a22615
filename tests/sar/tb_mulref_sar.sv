// ============================================================================
// tb_mulref_sar.sv  -  cycle counts, decisions and sleep of the SAR
// ============================================================================

`timescale 1ns / 1ps

module tb_mulref_sar;

  localparam real Period     = 100.0;
  localparam int  WakeEdge   = 3;
  localparam int  CalOffEdge = 206;
  localparam int  ReadyEdge  = 214;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sleep = 1'b0;
  logic       cmp = 1'b0;
  logic       ramp_rst, cal_en, pd, ready;
  logic [5:0] trim;

  mulref_sar dut (.*);

  // --------------------------------------------------------------------------
  // Clock
  // --------------------------------------------------------------------------

  // The clock stops at the level it has and restarts on the same grid.
  bit clock_on = 1'b1;

  always #(Period / 2) if (clock_on) clk = !clk;

  task automatic stop_clock(bit level);
    if (level) @(posedge clk);
    else       @(negedge clk);
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Edge log, counted from reset release
  // --------------------------------------------------------------------------

  int edge_count;
  int release_edge[$];
  int reset_edge[$];
  int ready_edge;

  // Each of these is counted, with the edge of its last change.
  int cal_on_count,  cal_on_edge;
  int cal_off_count, cal_off_edge;
  int pd_on_count,   pd_on_edge;
  int pd_off_count,  pd_off_edge;

  always @(posedge clk) if (rst_n) edge_count <= edge_count + 1;

  // Outputs change just after an edge, so they are read half a period later.
  logic ramp_rst_seen, cal_en_seen, pd_seen, ready_seen;

  always @(negedge clk) if (rst_n) begin
    if (ramp_rst_seen && !ramp_rst) release_edge.push_back(edge_count);
    if (!ramp_rst_seen && ramp_rst) reset_edge.push_back(edge_count);
    if (!cal_en_seen && cal_en) begin cal_on_count++;  cal_on_edge  = edge_count; end
    if (cal_en_seen && !cal_en) begin cal_off_count++; cal_off_edge = edge_count; end
    if (!pd_seen && pd)         begin pd_on_count++;   pd_on_edge   = edge_count; end
    if (pd_seen && !pd)         begin pd_off_count++;  pd_off_edge  = edge_count; end
    if (!ready_seen && ready) ready_edge = edge_count;
    ramp_rst_seen = ramp_rst;
    cal_en_seen   = cal_en;
    pd_seen       = pd;
    ready_seen    = ready;
  end

  task automatic clear_log();
    edge_count = 0;
    release_edge.delete();
    reset_edge.delete();
    cal_on_count  = 0;
    cal_off_count = 0;
    pd_on_count   = 0;
    pd_off_count  = 0;
    ready_edge    = -1;
    ramp_rst_seen = ramp_rst;
    cal_en_seen   = cal_en;
    pd_seen       = pd;
    ready_seen    = ready;
  endtask

  // --------------------------------------------------------------------------
  // Output changes and unknowns, at any time
  // --------------------------------------------------------------------------

  // Counted on every event, so that a pulse between clock edges, or with the
  // clock stopped, is seen too.
  int pd_changes, cal_en_changes, ready_changes, trim_changes, gated_edges;

  always @(pd)        pd_changes++;
  always @(cal_en)    cal_en_changes++;
  always @(ready)     ready_changes++;
  always @(trim)      trim_changes++;
  always @(posedge dut.gclk) gated_edges++;

  task automatic clear_changes();
    pd_changes     = 0;
    cal_en_changes = 0;
    ready_changes  = 0;
    trim_changes   = 0;
    gated_edges    = 0;
  endtask

  // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction is
  // used instead.
  function automatic int unknown_outputs();
    return (^{ramp_rst, cal_en, pd, ready, trim}) === 1'bx;
  endfunction

  // Watched from the first reset on
  bit watching;
  int unknown_events;

  always @(ramp_rst, cal_en, pd, ready, trim)
    if (watching && unknown_outputs()) unknown_events++;

  // --------------------------------------------------------------------------
  // Power-down during the search
  // --------------------------------------------------------------------------

  // The search window opens half a period after the wake edge and closes at
  // reset. Every rise of pd in it is checked a nanosecond later, after ready
  // has had its own update on the same edge.
  bit searching;
  int pd_in_search;

  always @(negedge clk) begin
    if (rst_n && !ready && edge_count >= WakeEdge) searching = 1'b1;
    if (searching && !ready && pd) pd_in_search++;
  end

  always @(negedge rst_n) searching = 1'b0;

  always @(posedge pd) if (searching) begin
    #1;
    if (!ready) pd_in_search++;
  end

  // --------------------------------------------------------------------------
  // Behavioural comparator
  // --------------------------------------------------------------------------

  // Each trial crosses at a time given in clock periods after release:
  // either from a list, or from a ramp whose current follows the code.
  real crossing_list[$];
  int  target_code = -1;
  int  trial;

  function automatic real crossing_periods(int code);
    if (target_code >= 0) return 16.0 * (30.0 + target_code + 0.5) / (30.0 + code);
    return crossing_list[trial];
  endfunction

  real crossing_delay;

  always @(negedge ramp_rst) if (rst_n && cal_en) begin
    crossing_delay = crossing_periods(trim) * Period;
    fork
      trip(crossing_delay, trial);
    join_none
  end

  task automatic trip(real delay, int this_trial);
    #(delay);
    if (!ramp_rst && trial == this_trial) cmp = 1'b1;
  endtask

  always @(posedge ramp_rst) begin
    cmp = 1'b0;
    trial = trial + 1;
  end

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  int passed, failed;

  task automatic expect_equal(string what, int got, int want);
    if (got == want) passed++;
    else begin
      failed++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end
  endtask

  // A change seen never (want of -1) or once, on the edge want. Icarus 13
  // crashes on a queue passed to a task, so the log is a count and an edge.
  task automatic expect_once(string what, int count, int last, int want);
    if (want < 0 ? count == 0 : count == 1 && last == want) passed++;
    else begin
      failed++;
      if (want < 0) $display("FAIL %s: %0d changes, the last at edge %0d, expected none", what, count, last);
      else          $display("FAIL %s: %0d changes, the last at edge %0d, expected one at edge %0d", what, count, last, want);
    end
  endtask

  // Outputs right after a reset is applied, before any clock edge
  task automatic check_cleared(string name);
    expect_equal({name, ": outputs known in reset"}, unknown_outputs(), 0);
    expect_equal({name, ": code in reset"}, trim, 6'b100000);
    expect_equal({name, ": ready low in reset"}, ready, 0);
    expect_equal({name, ": ramp held in reset"}, ramp_rst, 1);
    expect_equal({name, ": pd follows sleep in reset"}, pd, sleep);
    expect_equal({name, ": cal_en off in sleep in reset"}, cal_en, !sleep);
  endtask

  // Reset is applied between edges and released 3.3 periods later.
  task automatic apply_reset(string name);
    rst_n = 1'b0;
    cmp = 1'b0;
    #1;
    watching = 1'b1;
    check_cleared({name, ", applied"});
    #(3.3 * Period - 1);
    check_cleared({name, ", held"});
  endtask

  task automatic release_reset();
    trial = 0;
    clear_log();
    pd_in_search = 0;
    rst_n = 1'b1;
  endtask

  task automatic run(string name);
    apply_reset(name);
    release_reset();
    wait (ready);
    #(5 * Period);
  endtask

  task automatic check_sequence(string name);
    int want_release[7] = '{42, 70, 96, 120, 142, 164, 186};
    int want_settle[5]  = '{10, 8, 6, 4, 4};
    expect_equal({name, ": ramps"}, release_edge.size(), 7);
    expect_equal({name, ": resets"}, reset_edge.size(), 7);
    if (release_edge.size() == 7 && reset_edge.size() == 7) begin
      foreach (want_release[k]) expect_equal($sformatf("%s: release %0d", name, k), release_edge[k], want_release[k]);
      for (int k = 0; k < 6; k++)
        expect_equal($sformatf("%s: ramp %0d length", name, k), reset_edge[k] - release_edge[k], 16);
      for (int k = 0; k < 5; k++)
        expect_equal($sformatf("%s: settle of bit %0d", name, 4 - k), release_edge[k + 1] - reset_edge[k] - 2, want_settle[k]);
      expect_equal({name, ": check settle"}, release_edge[6] - reset_edge[5] - 2, 4);
      expect_equal({name, ": check ramp held"}, reset_edge[6] - release_edge[6], 20);
    end
    expect_once({name, ": cal_en falls after check"}, cal_off_count, cal_off_edge, CalOffEdge);
    expect_equal({name, ": ready after cal_en"}, ready_edge, ReadyEdge);
    expect_equal({name, ": no pd in search"}, pd_in_search, 0);
    expect_equal({name, ": no unknown output"}, unknown_events, 0);
  endtask

  // A search released with sleep low never powers the core down.
  task automatic check_awake(string name);
    expect_once({name, ": cal_en rises"}, cal_on_count, cal_on_edge, -1);
    expect_once({name, ": pd rises"}, pd_on_count, pd_on_edge, -1);
  endtask

  // A search released with sleep high wakes on the first edge after SYNC.
  task automatic check_woken(string name);
    expect_once({name, ": cal_en rises"}, cal_on_count, cal_on_edge, WakeEdge);
    expect_once({name, ": pd falls"}, pd_off_count, pd_off_edge, WakeEdge);
    expect_once({name, ": pd rises at ready"}, pd_on_count, pd_on_edge, ReadyEdge);
  endtask

  // Code, ready and the switches after ready, with pd following sleep
  task automatic check_held(string name, int code);
    expect_equal({name, ": code held"}, trim, code);
    expect_equal({name, ": ready high"}, ready, 1);
    expect_equal({name, ": cal_en low"}, cal_en, 0);
    expect_equal({name, ": ramp held"}, ramp_rst, 1);
    expect_equal({name, ": pd follows sleep"}, pd, sleep);
    expect_equal({name, ": no unknown output"}, unknown_events, 0);
  endtask

  // Nothing but pd may change while the code is held.
  task automatic check_quiet(string name, int want_pd_changes);
    expect_equal({name, ": pd changes"}, pd_changes, want_pd_changes);
    expect_equal({name, ": cal_en changes"}, cal_en_changes, 0);
    expect_equal({name, ": ready changes"}, ready_changes, 0);
    expect_equal({name, ": code changes"}, trim_changes, 0);
    expect_equal({name, ": gated clock edges"}, gated_edges, 0);
  endtask

  // --------------------------------------------------------------------------
  // Sleep stimulus
  // --------------------------------------------------------------------------

  // Toggles sleep every 37 ns, which lands on some clock edges as well.
  bit toggling;

  task automatic toggle_sleep();
    while (toggling) begin
      #37.0;
      if (toggling) sleep = !sleep;
    end
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  int target_codes[9] = '{0, 1, 25, 26, 31, 32, 33, 62, 63};
  string name;

  initial begin

    // Search without sleep
    // ------------------------------------------------------------------------

    // Crossings just before and just after the 16th edge, in both orders
    crossing_list = '{15.5, 16.5, 15.5, 16.5, 15.5, 16.5, 15.5};
    run("early first");
    check_sequence("early first");
    check_awake("early first");
    expect_equal("early first: code", trim, 6'b010101);

    crossing_list = '{16.5, 15.5, 16.5, 15.5, 16.5, 15.5, 16.5};
    run("late first");
    check_sequence("late first");
    check_awake("late first");
    expect_equal("late first: code", trim, 6'b101010);

    // Close to the 15th, 16th and 17th edges
    crossing_list = '{15.05, 16.05, 15.95, 16.95, 14.95, 17.05, 15.5};
    run("near edges");
    expect_equal("near edges: code", trim, 6'b010101);

    // Search against a ramp that follows the code
    foreach (target_codes[k]) begin
      target_code = target_codes[k];
      run($sformatf("target %0d", target_code));
      check_sequence($sformatf("target %0d", target_code));
      check_awake($sformatf("target %0d", target_code));
      expect_equal($sformatf("target %0d: code", target_code), trim, target_code);
    end

    // Clock held once ready
    clear_changes();
    #(20 * Period);
    expect_equal("clock gated after ready", gated_edges, 0);
    expect_equal("code held after ready", trim, 63);

    // Sleep during the search
    // ------------------------------------------------------------------------

    // Sleep rises in WAIT and waits for ready.
    target_code = 26;
    apply_reset("sleep before ready");
    release_reset();
    wait (edge_count == 10);
    @(negedge clk);
    sleep = 1'b1;
    wait (ready);
    #1;
    expect_equal("sleep before ready: pd with ready", pd, 1);
    #(5 * Period);
    check_sequence("sleep before ready");
    expect_once("sleep before ready: cal_en rises", cal_on_count, cal_on_edge, -1);
    expect_once("sleep before ready: pd rises at ready", pd_on_count, pd_on_edge, ReadyEdge);
    check_held("sleep before ready", 26);

    // Sleep toggles from the wake edge to past ready. The code and the
    // sequence must not change, and pd follows sleep only after ready.
    sleep = 1'b0;
    target_code = 33;
    apply_reset("sleep toggling");
    release_reset();
    wait (edge_count == WakeEdge);
    @(negedge clk);
    toggling = 1'b1;
    fork
      toggle_sleep();
    join_none
    wait (ready);
    #(10 * Period);
    toggling = 1'b0;
    #40.0;
    check_sequence("sleep toggling");
    expect_once("sleep toggling: cal_en falls once", cal_off_count, cal_off_edge, CalOffEdge);
    check_held("sleep toggling", 33);

    // Reset during the search with sleep high powers the core down at once.
    sleep = 1'b1;
    target_code = 40;
    apply_reset("reset in search");
    release_reset();
    wait (edge_count == 120);
    @(negedge clk);
    #(Period / 4);
    apply_reset("reset in search");
    release_reset();
    wait (ready);
    #(5 * Period);
    check_sequence("reset in search");
    check_woken("reset in search");
    check_held("reset in search", 40);

    // Reset in HOLD, where cal_en is already low, with sleep high
    target_code = 12;
    apply_reset("reset in hold");
    release_reset();
    wait (edge_count == CalOffEdge + 4);
    @(negedge clk);
    expect_equal("reset in hold: cal_en low in hold", cal_en, 0);
    expect_equal("reset in hold: pd low in hold", pd, 0);
    #(Period / 4);
    apply_reset("reset in hold");
    release_reset();
    wait (ready);
    #(5 * Period);
    check_sequence("reset in hold");
    check_woken("reset in hold");
    check_held("reset in hold", 12);

    // Sleep after ready, clock running
    // ------------------------------------------------------------------------

    // Sleep and wake between edges, each seen within a nanosecond
    sleep = 1'b0;
    target_code = 26;
    run("sleep after ready");
    check_sequence("sleep after ready");
    check_awake("sleep after ready");
    clear_changes();
    @(posedge clk);
    #(Period / 4);
    sleep = 1'b1;
    #1;
    expect_equal("sleep after ready: pd on sleep", pd, 1);
    #(30 * Period);
    check_held("sleep after ready, asleep", 26);
    @(posedge clk);
    #(Period / 4);
    sleep = 1'b0;
    #1;
    expect_equal("sleep after ready: pd off on wake", pd, 0);
    #(10 * Period);
    check_held("sleep after ready, woken", 26);
    check_quiet("sleep after ready", 2);

    // Pulses shorter than a clock: between edges, across an edge, 0.5 ns
    clear_changes();
    @(posedge clk);
    #20.0;
    sleep = 1'b1;
    #1;
    expect_equal("short sleep: pd on", pd, 1);
    #29.0;
    sleep = 1'b0;
    #1;
    expect_equal("short sleep: pd off", pd, 0);
    @(posedge clk);
    #(Period - 10.0);
    sleep = 1'b1;
    #20.0;
    sleep = 1'b0;
    @(posedge clk);
    #30.0;
    sleep = 1'b1;
    #0.5;
    sleep = 1'b0;
    #(5 * Period);
    check_held("short sleep", 26);
    check_quiet("short sleep", 6);

    // Sleep after ready, clock stopped
    // ------------------------------------------------------------------------

    // pd rises and falls with no clock edge, the clock stopped low and high.
    for (int level = 0; level < 2; level++) begin
      name = $sformatf("clock stopped %s", level ? "high" : "low");
      stop_clock(level);
      clear_changes();
      #(3 * Period + 7.0);
      sleep = 1'b1;
      #1;
      expect_equal({name, ": pd on sleep"}, pd, 1);
      #(1000 * Period);
      check_held({name, ", asleep"}, 26);
      sleep = 1'b0;
      #1;
      expect_equal({name, ": pd off on wake"}, pd, 0);
      #(10 * Period);
      check_held({name, ", woken"}, 26);
      check_quiet(name, 2);
      start_clock();
      #(10 * Period);
      expect_equal({name, ": gated clock edges after restart"}, gated_edges, 0);
    end

    // Reset during sleep
    // ------------------------------------------------------------------------

    // Clock running: the core stays down through SYNC, wakes with cal_en on
    // the next edge, searches and powers down again at ready.
    sleep = 1'b1;
    #(3 * Period);
    target_code = 50;
    run("reset in sleep");
    check_sequence("reset in sleep");
    check_woken("reset in sleep");
    check_held("reset in sleep", 50);

    // Clock stopped low, reset applied and released: pd stays high and cal_en
    // low until the clock runs again.
    target_code = 9;
    stop_clock(0);
    #(2 * Period + 13.0);
    clear_changes();
    apply_reset("reset in sleep, stopped low");
    release_reset();
    #(5000 * Period);
    expect_equal("reset in sleep, stopped low: pd high", pd, 1);
    expect_equal("reset in sleep, stopped low: cal_en low", cal_en, 0);
    expect_equal("reset in sleep, stopped low: ready low", ready, 0);
    expect_equal("reset in sleep, stopped low: pd changes", pd_changes, 0);
    expect_equal("reset in sleep, stopped low: cal_en changes", cal_en_changes, 0);
    expect_equal("reset in sleep, stopped low: gated clock edges", gated_edges, 0);
    expect_equal("reset in sleep, stopped low: no unknown output", unknown_events, 0);
    start_clock();
    wait (ready);
    #(5 * Period);
    check_sequence("reset in sleep, stopped low");
    check_woken("reset in sleep, stopped low");
    check_held("reset in sleep, stopped low", 9);

    // Clock stopped high, reset held through the stop and released after the
    // clock restarts
    target_code = 58;
    stop_clock(1);
    #(2 * Period + 13.0);
    clear_changes();
    rst_n = 1'b0;
    cmp = 1'b0;
    #1;
    check_cleared("reset in sleep, stopped high");
    #(5000 * Period);
    check_cleared("reset in sleep, stopped high, held");
    expect_equal("reset in sleep, stopped high: pd changes", pd_changes, 0);
    expect_equal("reset in sleep, stopped high: cal_en changes", cal_en_changes, 0);
    expect_equal("reset in sleep, stopped high: gated clock edges", gated_edges, 0);
    start_clock();
    #(5.3 * Period);
    check_cleared("reset in sleep, stopped high, clock running");
    release_reset();
    wait (ready);
    #(5 * Period);
    check_sequence("reset in sleep, stopped high");
    check_woken("reset in sleep, stopped high");
    check_held("reset in sleep, stopped high", 58);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #(40000 * Period);
    $display("FAIL time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule

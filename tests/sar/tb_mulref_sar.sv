// ============================================================================
// tb_mulref_sar.sv  -  cycle counts and decisions of the SAR
// ============================================================================

`timescale 1ns / 1ps

module tb_mulref_sar;

  localparam real Period = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'b0;
  logic       ramp_rst, cal_en, ready;
  logic [5:0] trim;

  mulref_sar dut (.*);

  always #(Period / 2) clk = !clk;

  // --------------------------------------------------------------------------
  // Edge log, counted from reset release
  // --------------------------------------------------------------------------

  int edge_count;
  int release_edge[$];
  int reset_edge[$];
  int cal_off_edge;
  int ready_edge;
  bit saw_unknown;

  always @(posedge clk) if (rst_n) edge_count <= edge_count + 1;

  // Outputs change just after an edge, so they are read half a period later.
  logic ramp_rst_seen = 1'b1, cal_en_seen = 1'b1, ready_seen = 1'b0;
  always @(negedge clk) if (rst_n) begin
    if (ramp_rst_seen && !ramp_rst) release_edge.push_back(edge_count);
    if (!ramp_rst_seen && ramp_rst) reset_edge.push_back(edge_count);
    if (cal_en_seen && !cal_en) cal_off_edge = edge_count;
    if (!ready_seen && ready) ready_edge = edge_count;
    ramp_rst_seen = ramp_rst;
    cal_en_seen   = cal_en;
    ready_seen    = ready;
  end

  function automatic int unknown_outputs();
    return (^{ramp_rst, cal_en, ready, trim}) === 1'bx;
  endfunction

  always @(negedge clk)
    if (unknown_outputs() && $time > 2 * Period) saw_unknown = 1'b1;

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

  task automatic run(string name);
    rst_n = 1'b0;
    cmp = 1'b0;
    edge_count = 0;
    release_edge.delete();
    reset_edge.delete();
    cal_off_edge = -1;
    ready_edge = -1;
    saw_unknown = 1'b0;
    #(3.3 * Period);
    expect_equal({name, ": outputs known in reset"}, unknown_outputs(), 0);
    expect_equal({name, ": code in reset"}, trim, 6'b100000);
    trial = 0;
    rst_n = 1'b1;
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
    expect_equal({name, ": cal_en falls after check"}, cal_off_edge, 206);
    expect_equal({name, ": ready after cal_en"}, ready_edge - cal_off_edge, 8);
    expect_equal({name, ": no unknown output"}, saw_unknown, 0);
  endtask

  int gated_edges;
  int target_codes[9] = '{0, 1, 25, 26, 31, 32, 33, 62, 63};
  always @(posedge dut.gclk) gated_edges++;

  initial begin
    // Crossings just before and just after the 16th edge, in both orders
    crossing_list = '{15.5, 16.5, 15.5, 16.5, 15.5, 16.5, 15.5};
    run("early first");
    check_sequence("early first");
    expect_equal("early first: code", trim, 6'b010101);

    crossing_list = '{16.5, 15.5, 16.5, 15.5, 16.5, 15.5, 16.5};
    run("late first");
    check_sequence("late first");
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
      expect_equal($sformatf("target %0d: code", target_code), trim, target_code);
    end

    // Clock held once ready
    gated_edges = 0;
    #(20 * Period);
    expect_equal("clock gated after ready", gated_edges, 0);
    expect_equal("code held after ready", trim, 63);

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

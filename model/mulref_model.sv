// ============================================================================
// mulref_model.sv  -  real-number model of the mulref generator
// ============================================================================

`timescale 1ns / 1ps

module mulref_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic [1:0] ratio0, ratio1, ratio2, ratio3,
  output real        iout0, iout1, iout2, iout3,
  output real        ramp_v,
  output logic       cmp, ramp_rst, cal_en, pd, ready,
  output logic [5:0] trim
);

  // --------------------------------------------------------------------------
  // Parameters from the block runs
  // --------------------------------------------------------------------------

  localparam int Count = 17;

  localparam int DacLine        = 0;
  localparam int DacUnitGain    = 1;
  localparam int DacFixedUnits  = 2;
  localparam int DacBit0Units   = 3;
  localparam int MirrorGain     = 9;
  localparam int ReplicaGain    = 10;
  localparam int OutputUnitGain = 11;
  localparam int RampCap        = 12;
  localparam int Threshold      = 13;
  localparam int CmpDelay       = 14;
  localparam int CmpSlope       = 15;
  localparam int WakeTime       = 16;

  string names [Count];
  real   values[Count];
  bit    given [Count];

  // Bit 0 to 5 weights follow dac_bit0_units in the same order.
  initial begin
    names[DacLine]        = "dac_line_a";
    names[DacUnitGain]    = "dac_unit_gain";
    names[DacFixedUnits]  = "dac_fixed_units";
    for (int b = 0; b < 6; b++) names[DacBit0Units + b] = $sformatf("dac_bit%0d_units", b);
    names[MirrorGain]     = "mirror_gain";
    names[ReplicaGain]    = "replica_gain";
    names[OutputUnitGain] = "output_unit_gain";
    names[RampCap]        = "ramp_cap_f";
    names[Threshold]      = "threshold_v";
    names[CmpDelay]       = "cmp_delay_s";
    names[CmpSlope]       = "cmp_slope_v_per_s";
    names[WakeTime]       = "wake_s";
  end

  // Plain decimal or exponent form only, so that "0.5x" or "1-2" is refused
  // rather than read as its leading number.
  function automatic bit is_number(input string text);
    int  i = 0, mantissa = 0, exponent = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; mantissa++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  // Every name must be given once, as a positive finite number. A bad file
  // stops the run, because a silent default would hide a failed block run.
  task automatic read_parameters();
    string path, line, name, text, extra;
    int    file, found, index, number = 0;
    real   value;

    if (!$value$plusargs("mulref_params=%s", path))
      $fatal(1, "mulref_model: no +mulref_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "mulref_model: cannot open %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      text = "";
      extra = "";
      found = $sscanf(line, "%s %s %s", name, text, extra);
      if (found <= 0 || name == "") continue;
      if (found != 2) $fatal(1, "mulref_model: %s line %0d is not one name and one value", path, number);

      index = -1;
      for (int i = 0; i < Count; i++) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "mulref_model: unknown parameter %s in %s", name, path);
      if (given[index]) $fatal(1, "mulref_model: %s given twice in %s", name, path);

      if (!is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "mulref_model: %s = %s is not a number", name, text);
      if (!(value > 0.0) || value - value != 0.0)
        $fatal(1, "mulref_model: %s = %s is not a positive finite number", name, text);
      values[index] = value;
      given[index]  = 1;
    end
    $fclose(file);

    for (int i = 0; i < Count; i++)
      if (!given[i]) $fatal(1, "mulref_model: %s missing from %s", names[i], path);
  endtask

  bit loaded = 0;

  initial begin
    #0;
    read_parameters();
    loaded = 1;
  end

  // --------------------------------------------------------------------------
  // SAR
  // --------------------------------------------------------------------------

  mulref_sar sar (
    .clk      (clk),
    .rst_n    (rst_n),
    .sleep    (sleep),
    .cmp      (cmp),
    .ramp_rst (ramp_rst),
    .cal_en   (cal_en),
    .pd       (pd),
    .ready    (ready),
    .trim     (trim)
  );

  // --------------------------------------------------------------------------
  // Power-down and wake
  // --------------------------------------------------------------------------

  // The outputs return as a step delayed by the wake time, not as a
  // first-order curve. The sleep bench gives only the time to within 1% of
  // the pre-sleep value, and a step gives no block current before then.
  // ramp_rst is high and cal_en low whenever pd is high, so the ramp and
  // comparator need no gating here.
  bit awake = 1'b1;
  int wakes = 0;

  task automatic wake(input int mine);
    #(values[WakeTime] * 1.0e9);
    if (mine == wakes) awake = 1'b1;
  endtask

  always @(pd) begin
    wakes++;
    if (pd === 1'b1) awake = 1'b0;
    else if (pd === 1'b0 && !awake) begin
      fork
        wake(wakes);
      join_none
    end
  end

  // --------------------------------------------------------------------------
  // DAC, mirror and outputs
  // --------------------------------------------------------------------------

  real dac_current, line_current, replica_current, unit_current, slope;

  // An unknown trim bit counts as cleared, which holds before reset only.
  always @* begin
    real units;
    units = loaded ? values[DacFixedUnits] : 0.0;
    for (int b = 0; b < 6; b++)
      if (trim[b] === 1'b1 && loaded) units += values[DacBit0Units + b];
    dac_current     = loaded ? values[DacLine] * values[DacUnitGain] * units : 0.0;
    line_current    = loaded ? values[MirrorGain] * dac_current : 0.0;
    replica_current = loaded ? values[ReplicaGain] * line_current : 0.0;
    unit_current    = loaded ? values[OutputUnitGain] * line_current : 0.0;
    slope           = loaded ? replica_current / values[RampCap] : 0.0;
  end

  assign iout0 = awake ? unit_current * (1.0 + ratio0) : 0.0;
  assign iout1 = awake ? unit_current * (1.0 + ratio1) : 0.0;
  assign iout2 = awake ? unit_current * (1.0 + ratio2) : 0.0;
  assign iout3 = awake ? unit_current * (1.0 + ratio3) : 0.0;

  // --------------------------------------------------------------------------
  // Ramp
  // --------------------------------------------------------------------------

  localparam realtime RampStep = 1.0;

  realtime release_time = 0.0;
  bit      running      = 0;
  bit      crossed      = 0;
  int      schedule     = 0;

  // The integrating delay of a 5T OTA goes as the inverse square root of the slope.
  function automatic realtime flip_time();
    real crossing, delay;
    crossing = values[Threshold] / slope;
    delay    = values[CmpDelay] * $sqrt(values[CmpSlope] / slope);
    return release_time + (crossing + delay) * 1.0e9;
  endfunction

  task automatic arm(input int mine, input realtime flip);
    if (flip > $realtime) #(flip - $realtime);
    if (mine == schedule) crossed = 1;
  endtask

  // The release time is taken here, ahead of the schedule, so that both read
  // the same edge. A slope change reschedules the flip.
  always @(ramp_rst or slope) begin
    if (ramp_rst === 1'b0 && !running) release_time = $realtime;
    running = ramp_rst === 1'b0;
    if (!running) ramp_v = 0.0;
    schedule++;
    crossed = 0;
    if (running && slope > 0.0) begin
      fork
        arm(schedule, flip_time());
      join_none
    end
  end

  // ramp_v is a display, refreshed every RampStep. The flip is scheduled
  // exactly, so cmp does not depend on the step.
  always begin
    if (!running) begin
      ramp_v = 0.0;
      @(running);
    end else begin
      ramp_v = slope * ($realtime - release_time) * 1.0e-9;
      #(RampStep);
    end
  end

  // --------------------------------------------------------------------------
  // Comparator
  // --------------------------------------------------------------------------

  assign cmp = crossed && cal_en === 1'b1 && ramp_rst === 1'b0;

endmodule

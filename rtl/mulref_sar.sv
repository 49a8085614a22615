// ============================================================================
// mulref_sar.sv  -  trim search, cycle counter and clock gate
// ============================================================================

`timescale 1ns / 1ps

module mulref_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       cmp,
  output logic       ramp_rst,
  output logic       cal_en,
  output logic       pd,
  output logic       ready,
  output logic [5:0] trim
);

  // --------------------------------------------------------------------------
  // Sequence lengths, in clocks
  // --------------------------------------------------------------------------

  // WAIT is 40 clocks because at the slow corner reset is released as the
  // supply ramp ends, and the reference, the DAC line and vbp_t need about
  // 3 us from there (failure note wait-drift-slow).
  localparam int WaitClocks       = 40;
  localparam int RampClocks       = 16;
  localparam int DecideClocks     = 2;
  localparam int CheckSettleClocks = 4;
  localparam int CheckRampClocks  = 20;
  localparam int HoldClocks       = 8;

  typedef enum logic [2:0] {
    StateWait,
    StateSettle,
    StateRamp,
    StateDecide,
    StateCheckSettle,
    StateCheckRamp,
    StateHold,
    StateDone
  } state_t;

  // Bit 5 settles in WAIT, so only bits 4 to 0 have a SETTLE of their own.
  function automatic logic [5:0] settle_last(input logic [2:0] bit_index);
    case (bit_index)
      3'd4:    settle_last = 6'd9;
      3'd3:    settle_last = 6'd7;
      3'd2:    settle_last = 6'd5;
      default: settle_last = 6'd3;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Clock gate
  // --------------------------------------------------------------------------

  // Every flip-flop, the reset synchroniser included, runs on the gated clock,
  // so nothing toggles once the code is held.
  logic gclk;

  sg13g2_lgcp_1 clock_gate (
    .GCLK (gclk),
    .CLK  (clk),
    .GATE (!ready)
  );

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Comparator synchroniser
  // --------------------------------------------------------------------------

  // The first stage samples on the 16th edge after release, the second stage
  // on the 17th, and the bit is decided from the second stage on the 18th.
  logic [1:0] cmp_sync;

  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) cmp_sync <= 2'b00;
    else        cmp_sync <= {cmp_sync[0], cmp};
  end

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  // Yosys would recode the state one-hot, in seven flip-flops here. It stays
  // binary in three, because every flip-flop leaks in sleep.
  (* fsm_encoding = "none" *)
  state_t     state;
  logic [5:0] count;
  logic [2:0] bit_index;
  logic       cal_en_q;

  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      state     <= StateWait;
      count     <= 6'(WaitClocks - 1);
      bit_index <= 3'd5;
      trim      <= 6'b100000;
      ramp_rst  <= 1'b1;
      cal_en_q  <= 1'b1;
      ready     <= 1'b0;
    end else if (count != 6'd0) begin
      count <= count - 6'd1;
    end else begin
      case (state)
        StateWait, StateSettle: begin
          state    <= StateRamp;
          count    <= 6'(RampClocks - 1);
          ramp_rst <= 1'b0;
        end

        StateRamp: begin
          state    <= StateDecide;
          count    <= 6'(DecideClocks - 1);
          ramp_rst <= 1'b1;
        end

        StateDecide: begin
          if (cmp_sync[1]) trim[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            state <= StateCheckSettle;
            count <= 6'(CheckSettleClocks - 1);
          end else begin
            trim[bit_index - 3'd1] <= 1'b1;
            bit_index              <= bit_index - 3'd1;
            state                  <= StateSettle;
            count                  <= settle_last(bit_index - 3'd1);
          end
        end

        StateCheckSettle: begin
          state    <= StateCheckRamp;
          count    <= 6'(CheckRampClocks - 1);
          ramp_rst <= 1'b0;
        end

        StateCheckRamp: begin
          state    <= StateHold;
          count    <= 6'(HoldClocks - 1);
          ramp_rst <= 1'b1;
          cal_en_q <= 1'b0;
        end

        StateHold: begin
          state <= StateDone;
          ready <= 1'b1;
        end

        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Sleep
  // --------------------------------------------------------------------------

  // idle is high from a reset to the first clock edge after SYNC, the edge on
  // which WAIT starts, and again from the edge that sets ready. A sleep holds
  // the core down only while idle is high, so a reset during sleep with the
  // clock stopped leaves nothing drawing, and a sleep that rises during the
  // search waits for ready.
  //
  // pd depends on this one flip-flop alone. Built from ready and a flag that
  // the reset clears, it could pulse low, and cal_en high, when a reset during
  // sleep cleared both at once.
  logic idle;

  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) idle <= 1'b1;
    else        idle <= state == StateDone || (state == StateHold && count == 6'd0);
  end

  // Neither term is sampled by the clock, so entering and leaving sleep after
  // ready need no clock edge.
  assign pd = sleep & idle;

  // The replica, comparator and threshold stay off while the core is down,
  // reset included; cal_en then rises with the core on the edge that clears
  // idle. A reset in HOLD with sleep high sets cal_en_q and idle together, so
  // cal_en may pulse high there for the skew between the two.
  assign cal_en = cal_en_q & !pd;

endmodule

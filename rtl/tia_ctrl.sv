`timescale 1ns/1ps

// After every reset release the op-amp nulls its own offset by successive
// approximation: each trim bit, MSB first, gets a follower clock that settles
// OUT at VREF + Vos with the trial code, then a compare clock at whose end the
// bit is kept if OUT is above VREF. A last follower clock without the half-step
// element, which opens with the force and sense gates of the host's range, and
// a clock that swaps the park switch for the isolation switch precede cal_done.
// After that a new range turns its force gate on, moves the sense gate over
// once that gate has ramped on, and lets the old gate ramp off before the next
// change. GAIN_CAL turns the gain-calibration source on at a rise seen after
// cal_done and off when it falls or at a reset, so a level held through reset
// or calibration does nothing until it is lowered and raised again.
module tia_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] range,
  input  logic       gain_cal,
  input  logic       cmp,
  output logic       cal_done,
  output logic       iso,
  output logic       park,
  output logic       tie,
  output logic       fol,
  output logic       cmp_en,
  output logic       cal_half,
  output logic       gain_cal_on,
  output logic [5:0] trim,
  output logic [7:0] force_sel,
  output logic [7:0] sense_sel
);

  // sequence steps, even ones in the follower phase up to FINAL_FOLLOWER
  localparam logic [3:0] LAST_COMPARE   = 4'd11;
  localparam logic [3:0] FINAL_FOLLOWER = 4'd12;
  localparam logic [3:0] CLOSE          = 4'd13;
  localparam logic [3:0] DONE           = 4'd14;

  // reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_sync_n = reset_pipe[1];

  // range synchroniser and previous sample
  // They need no reset because nothing they feed is used before the gates close
  // at FINAL_FOLLOWER, long after the pins have filled them.
  logic [2:0] range_meta, range_sync, range_last;

  always_ff @(posedge clk) begin
    range_meta <= range;
    range_sync <= range_meta;
    range_last <= range_sync;
  end

  // accepted range
  // The host's three pins never move at one instant, so a clock edge between
  // them shows a third code in one sample. We take a code only when two
  // successive samples agree, which holds while the bits land within half a
  // clock of each other, and use the agreeing code in the same clock.
  logic       agree;
  logic [2:0] accepted, target;

  assign agree  = range_sync == range_last;
  assign target = agree ? range_sync : accepted;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) accepted <= 3'd7;
    else if (agree)    accepted <= range_sync;

  // sequencer
  logic [3:0] step, step_next;
  logic [2:0] decision;

  assign step_next = (step == DONE) ? DONE : step + 4'd1;
  assign decision  = step[3:1];

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      step     <= 4'd0;
      fol      <= 1'b1;
      tie      <= 1'b0;
      cal_half <= 1'b1;
      iso      <= 1'b0;
      park     <= 1'b1;
      cmp_en   <= 1'b1;
      cal_done <= 1'b0;
    end else begin
      step     <= step_next;
      fol      <= !step_next[0] && step_next <= FINAL_FOLLOWER;
      tie      <=  step_next[0] && step_next <= LAST_COMPARE;
      cal_half <= step_next < FINAL_FOLLOWER;
      iso      <= step_next >= CLOSE;
      park     <= step_next < CLOSE;
      cmp_en   <= step_next != DONE;
      cal_done <= step_next == DONE;
    end

  // successive approximation
  // A higher code lowers Vos, so a high cmp (Vos above zero) keeps the bit.
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) trim <= 6'b100000;
    else if (step[0] && step <= LAST_COMPARE) begin
      trim[3'd5 - decision] <= cmp;
      if (decision != 3'd5) trim[3'd4 - decision] <= 1'b1;
    end

  // waits that cover a force gate's ramp at 3.6 V, in clocks
  localparam int ON_CLOCKS  = 9;
  localparam int OFF_CLOCKS = 8;
  localparam int WAIT_BITS  = $clog2(ON_CLOCKS > OFF_CLOCKS ? ON_CLOCKS : OFF_CLOCKS);

  // range change, make before break
  logic [7:0]           target_sel, incoming;
  logic                 close_gates, making, start, moving;
  logic [WAIT_BITS-1:0] wait_count;

  assign target_sel  = 8'd1 << target;
  assign incoming    = force_sel & ~sense_sel;
  assign close_gates = step == LAST_COMPARE;
  assign making      = incoming != 8'h00;
  assign start       = cal_done && !making && wait_count == '0 && !sense_sel[target];
  assign moving      = making && wait_count == '0;

  // clocks left in a gate ramp
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n)         wait_count <= '0;
    else if (start)            wait_count <= WAIT_BITS'(ON_CLOCKS - 1);
    else if (moving)           wait_count <= WAIT_BITS'(OFF_CLOCKS - 1);
    else if (wait_count != '0) wait_count <= wait_count - 1'b1;

  // force and sense gates
  // We close both on one edge because park still holds the gate drive fast there.
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      force_sel <= 8'h00;
      sense_sel <= 8'h80;
    end else if (close_gates) begin
      force_sel <= target_sel;
      sense_sel <= target_sel;
    end else if (start) begin
      force_sel <= force_sel | target_sel;
    end else if (moving) begin
      force_sel <= incoming;
      sense_sel <= incoming;
    end

  // gain calibration synchroniser and previous level
  logic gain_cal_meta, gain_cal_sync, gain_cal_last;

  always_ff @(posedge clk) begin
    gain_cal_meta <= gain_cal;
    gain_cal_sync <= gain_cal_meta;
    gain_cal_last <= gain_cal_sync;
  end

  // gain calibration source, on from a rise seen after cal_done
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) gain_cal_on <= 1'b0;
    else               gain_cal_on <= gain_cal_sync && (gain_cal_on || (cal_done && !gain_cal_last));

endmodule

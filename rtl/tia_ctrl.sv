`timescale 1ns/1ps

// After every reset release the op-amp nulls its own offset by successive
// approximation: each trim bit, MSB first, gets a follower clock that settles
// OUT at VREF + Vos with the trial code, then a compare clock at whose end the
// bit is kept if OUT is above VREF. A last follower clock without the half-step
// element and a clock that swaps the park switch for the isolation switch and
// closes the force gate precede cal_done. RANGE is only followed after cal_done,
// and a new force and sense pair closes one clock before the old one opens.
// GAIN_CAL turns the gain-calibration source on at a rise seen after cal_done
// and off when it falls or at a reset, so a level held through reset or
// calibration does nothing until it is lowered and raised again.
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

  // range synchroniser
  // It needs no reset because nothing reads it before cal_done.
  logic [2:0] range_meta, range_sync;

  always_ff @(posedge clk) begin
    range_meta <= range;
    range_sync <= range_meta;
  end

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

  // range decode, make before break
  logic [2:0] selected;
  logic [7:0] sense_next;

  assign sense_next = (8'd1 << selected) | (cal_done ? 8'd1 << range_sync : 8'd0);

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      selected  <= 3'd7;
      sense_sel <= 8'h80;
      force_sel <= 8'h00;
    end else begin
      if (cal_done) selected <= range_sync;
      sense_sel <= sense_next;
      force_sel <= (step_next >= CLOSE) ? sense_next : 8'h00;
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

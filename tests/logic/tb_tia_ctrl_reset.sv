`timescale 1ns/1ps

// Reset test of tia_ctrl: unknown output bits once reset is applied and after its release
module tb_tia_ctrl_reset;

  localparam int PERIOD_NS = 4000;

  logic       clk;
  logic       rst_n;
  logic [2:0] range;
  logic       gain_cal;
  logic       cmp;
  wire [29:0] pins_out;

  tia_ctrl_cosim dut (.pins_in({clk, rst_n, range, gain_cal, cmp}), .pins_out(pins_out));

  int unknowns = 0;
  int checkpoints = 0;

  task automatic count_unknowns(input string where);
    int bad;
    bad = 0;
    for (int i = 0; i < $bits(pins_out); i++)
      if (pins_out[i] !== 1'b0 && pins_out[i] !== 1'b1) bad++;
    if (bad > 0) $display("%0d unknown output bits %s: %b", bad, where, pins_out);
    unknowns += bad;
    checkpoints++;
  endtask

  task automatic clocks_then_count(input int count, input string where);
    repeat (count) @(posedge clk);
    #(PERIOD_NS / 2);
    count_unknowns(where);
  endtask

  // comparator from a fixed-seed sequence once the op-amp is powered
  int seed = 1;
  bit comparator_live = 1'b0;

  always @(negedge clk) if (comparator_live) cmp = $random(seed) & 1;

  initial begin
    // power-up: every input unknown, no clock yet
    clk = 1'bx;
    rst_n = 1'bx;
    range = 3'bxxx;
    gain_cal = 1'bx;
    cmp = 1'bx;
    #100;
    rst_n = 1'b0;
    #10;
    count_unknowns("with reset applied and no clock");

    // clock running in reset, comparator and range still unknown
    #(PERIOD_NS - 110);
    clk = 1'b0;
    fork
      forever #(PERIOD_NS / 2) clk = ~clk;
    join_none
    for (int i = 1; i <= 3; i++) clocks_then_count(1, $sformatf("%0d clocks into reset", i));

    // release with RANGE and GAIN_CAL still unknown, which calibration must ignore
    comparator_live = 1'b1;
    @(posedge clk);
    #(PERIOD_NS / 4);
    rst_n = 1'b1;
    for (int i = 1; i <= 6; i++) clocks_then_count(1, $sformatf("%0d clocks after release", i));
    range = 3'd3;
    gain_cal = 1'b1;
    clocks_then_count(12, "after cal_done, GAIN_CAL held");

    // a gain calibration, with GAIN_CAL left high through the next resets
    gain_cal = 1'b0;
    clocks_then_count(4, "after GAIN_CAL fell");
    gain_cal = 1'b1;
    for (int i = 1; i <= 4; i++) clocks_then_count(1, $sformatf("%0d clocks into gain calibration", i));

    // a reset in the gain calibration, then one in the middle of the calibration, away from any edge
    @(posedge clk);
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    #1000;
    for (int i = 1; i <= 4; i++) clocks_then_count(1, $sformatf("%0d clocks into calibration", i));
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    #10;
    count_unknowns("right after a reset in calibration");
    #(PERIOD_NS);
    rst_n = 1'b1;
    for (int i = 1; i <= 3; i++) clocks_then_count(1, $sformatf("%0d clocks after the second release", i));
    clocks_then_count(16, "after the second cal_done");

    $display("%0d checkpoints", checkpoints);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule

`timescale 1ns/1ps

// Self-checking testbench of tia_ctrl around models of the op-amp, trim DAC and comparator
module tb_tia_ctrl;

  localparam int PERIOD_NS = 4000;
  localparam int COMPARE_SETTLE_NS = 1000;
  localparam int CAL_CLOCKS = 16;
  localparam int MAX_CASES = 2048;

  // gate waits in clocks, as in the RTL
  localparam int ON_CLOCKS = 9;
  localparam int OFF_CLOCKS = 8;

  // A code first sampled at edge k turns its force gate on at edge k + 3, or
  // when a change under way ends, and such a change can start as late as edge
  // k + 2. A code that waits for a change was last seen at two successive edges
  // at most HELD_CLOCKS before its gate turns on.
  localparam int REACH_CLOCKS = 2 + 2 * ON_CLOCKS + OFF_CLOCKS;
  localparam int HELD_CLOCKS = 2 + ON_CLOCKS + OFF_CLOCKS;
  localparam int HISTORY = 64;

  // pins, through the cosimulation wrapper
  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] range;
  logic       gain_cal = 1'b0;
  logic       cmp;
  wire [29:0] pins_out;

  tia_ctrl_cosim dut (.pins_in({clk, rst_n, range, gain_cal, cmp}), .pins_out(pins_out));

  wire       cal_done    = pins_out[29];
  wire       iso         = pins_out[28];
  wire       park        = pins_out[27];
  wire       tie         = pins_out[26];
  wire       fol         = pins_out[25];
  wire       cmp_en      = pins_out[24];
  wire       cal_half    = pins_out[23];
  wire       gain_cal_on = pins_out[22];
  wire [5:0] trim        = pins_out[21:16];
  wire [7:0] force_sel   = pins_out[15:8];
  wire [7:0] sense_sel   = pins_out[7:0];

  always #(PERIOD_NS / 2) clk = ~clk;

  // checks, counted by kind
  typedef enum int {
    SEQUENCE, CODE, RESIDUAL, CAL_DONE_TIMING, RANGE_IGNORED, CLOSE_RANGE, SELECTION,
    MAKE_BEFORE_BREAK, ON_WAIT, OFF_WAIT, RANGE_HELD, RANGE_REACHED, RESET_STATE,
    EDGE_ALIGNED, GAIN_CAL_READ, GAIN_CAL_IGNORED, GAIN_CAL_RESET, CASE_LIST, KINDS
  } kind_t;

  int failures = 0;
  int checks [KINDS];
  int failed [KINDS];
  int seed = 1;

  function automatic string kind_name(input kind_t kind);
    case (kind)
      SEQUENCE:          return "sequence";
      CODE:              return "code";
      RESIDUAL:          return "residual";
      CAL_DONE_TIMING:   return "cal_done_timing";
      RANGE_IGNORED:     return "range_ignored";
      CLOSE_RANGE:       return "close_range";
      SELECTION:         return "selection";
      MAKE_BEFORE_BREAK: return "make_before_break";
      ON_WAIT:           return "on_wait";
      OFF_WAIT:          return "off_wait";
      RANGE_HELD:        return "range_held";
      RANGE_REACHED:     return "range_reached";
      RESET_STATE:       return "reset_state";
      EDGE_ALIGNED:      return "edge_aligned";
      GAIN_CAL_READ:     return "gain_cal_read";
      GAIN_CAL_IGNORED:  return "gain_cal_ignored";
      GAIN_CAL_RESET:    return "gain_cal_reset";
      default:           return "case_list";
    endcase
  endfunction

  task automatic check(input bit ok, input kind_t kind, input string what);
    checks[kind]++;
    if (!ok) begin
      failed[kind]++;
      failures++;
      if (failures <= 50) $display("FAIL at %0t ns (%s): %s", $time, kind_name(kind), what);
    end
  endtask

  // op-amp and steering trim DAC
  // A code step moves one DAC unit from one side of the mirror to the other,
  // so it is worth two units. The calibration element is one unit, half a step.
  int offset_uv;
  int step_uv;

  function automatic int vos_uv(input int offset, input int step, input logic [5:0] code,
                                input logic half);
    int unit, code_int, half_int;
    unit = step / 2;
    code_int = code;
    half_int = half;
    return offset - (2 * (code_int - 32) - half_int) * unit;
  endfunction

  // exhaustive search for the highest code whose trial still leaves Vos above zero
  function automatic int expected_code(input int offset, input int step);
    int best;
    best = 0;
    for (int code = 0; code < 64; code++)
      if (vos_uv(offset, step, code[5:0], 1'b1) > 0) best = code;
    return best;
  endfunction

  // comparator
  // In the compare phase OUT runs away from VREF + Vos with the sign of Vos, and
  // lsdown follows once OUT has moved. Elsewhere its output is taken as noise.
  wire comparing = tie && !fol;
  time compare_start;

  always @(posedge comparing) compare_start = $time;

  initial begin
    cmp = 1'b0;
    #17;
    forever begin
      if (cmp_en !== 1'b1)
        cmp = 1'b0;
      else if (comparing && $time - compare_start >= COMPARE_SETTLE_NS)
        cmp = vos_uv(offset_uv, step_uv, trim, cal_half) > 0;
      else
        cmp = $random(seed) & 1;
      #50;
    end
  end

  // outputs move only on a clock edge or a reset assertion
  time last_clock_edge = 0;
  time last_reset_fall = 0;

  always @(posedge clk) last_clock_edge = $time;
  always @(negedge rst_n) last_reset_fall = $time;
  always @(pins_out)
    check($time == last_clock_edge || $time == last_reset_fall, EDGE_ALIGNED,
          $sformatf("outputs changed away from a clock edge or reset (%h)", pins_out));

  // schedule monitor
  // Every clock after release is compared with the sequence, half a clock after its edge.
  bit         monitor_on = 1'b0;
  int         edges = 0;
  int         final_code;

  // GAIN_CAL high since which edge, -1 while low and 0 if since before the release
  int gain_cal_since = -1;
  int gain_cal_since_at_edge [0:7];

  // set while GAIN_CAL stays high from before a reset that came during a read
  bit reset_in_read = 1'b0;
  int gain_cal_high_clocks [KINDS];

  // RANGE at every edge, reset or not, and the edge since which it has been steady
  int         clock_count = 0;
  int         steady_since = 0;
  logic [2:0] pins_at [0:HISTORY-1];

  always @(posedge clk) begin
    clock_count++;
    pins_at[clock_count % HISTORY] = range;
    if (range !== pins_at[(clock_count - 1) % HISTORY]) steady_since = clock_count;
    if (monitor_on) begin
      edges++;
      if (gain_cal !== 1'b1)
        gain_cal_since = -1;
      else if (gain_cal_since < 0)
        gain_cal_since = edges == 1 ? 0 : edges;
      gain_cal_since_at_edge[edges % 8] = gain_cal_since;
    end
  end

  // on RANGE at two successive edges, the later one at least two edges back
  function automatic bit held(input int code);
    for (int m = clock_count - HELD_CLOCKS; m <= clock_count - 3; m++)
      if (m >= 1 && pins_at[m % HISTORY] === code[2:0] && pins_at[(m + 1) % HISTORY] === code[2:0])
        return 1'b1;
    return 1'b0;
  endfunction

  function automatic logic [5:0] trial_code(input int decision, input int code);
    int decided_mask;
    decided_mask = (63 << (6 - decision)) & 63;
    return (code & decided_mask) | (32 >> decision);
  endfunction

  function automatic int bit_index(input logic [7:0] one_hot);
    for (int i = 0; i < 8; i++) if (one_hot[i] === 1'b1) return i;
    return -1;
  endfunction

  // range gates
  // The calibration closes on the range of the last agreed samples at step 12.
  // After cal_done every change is checked against the clock before.
  logic [7:0] last_force, last_sense, close_sel;
  int         rise_clock [0:7];
  int         drop_clock;
  int         changes = 0;
  int         queued = 0;

  // skewed writes, counted apart from the failures
  bit         skew_window = 1'b0;
  logic [7:0] skew_allowed;
  int         skew_selections = 0;

  task automatic check_range(input int n, input int step);
    logic [2:0] first, last;
    logic [7:0] rises, drops;
    bit steady;

    if (step < 12) begin
      check(force_sel === 8'h00 && sense_sel === 8'h80, RANGE_IGNORED,
            $sformatf("edge %0d: force %b sense %b before the close", n, force_sel, sense_sel));
    end else if (step == 12) begin
      first = pins_at[(clock_count - 5) % HISTORY];
      last = pins_at[clock_count % HISTORY];
      steady = 1'b1;
      for (int back = 0; back <= 5; back++) steady &= pins_at[(clock_count - back) % HISTORY] === last;
      close_sel = sense_sel;
      check(force_sel === sense_sel && (sense_sel === 8'd1 << last ||
                                        !steady && sense_sel === 8'd1 << first), CLOSE_RANGE,
            $sformatf("edge %0d: closed with force %b sense %b, RANGE %0d then %0d",
                      n, force_sel, sense_sel, first, last));
      check(held(bit_index(sense_sel)), RANGE_HELD,
            $sformatf("edge %0d: closed on %b, not held on RANGE", n, sense_sel));
      rise_clock[bit_index(force_sel) & 7] = clock_count;
    end else if (step <= 14) begin
      check(force_sel === close_sel && sense_sel === close_sel, CLOSE_RANGE,
            $sformatf("edge %0d: force %b sense %b before cal_done, closed on %b",
                      n, force_sel, sense_sel, close_sel));
    end

    // once closed
    if (step >= 12) begin
      check(!$isunknown(force_sel) && !$isunknown(sense_sel) && $onehot(sense_sel) &&
            force_sel !== 8'h00 && $countones(force_sel) <= 2, SELECTION,
            $sformatf("edge %0d: force %b sense %b", n, force_sel, sense_sel));
      check((force_sel & sense_sel) === sense_sel, MAKE_BEFORE_BREAK,
            $sformatf("edge %0d: force %b misses sense %b", n, force_sel, sense_sel));
    end

    // changes after cal_done
    if (step >= 15) begin
      rises = force_sel & ~last_force;
      drops = last_force & ~force_sel;
      check(drops === (sense_sel !== last_sense ? last_sense : 8'h00), MAKE_BEFORE_BREAK,
            $sformatf("edge %0d: force %b to %b while sense %b to %b",
                      n, last_force, force_sel, last_sense, sense_sel));
      if (sense_sel !== last_sense)
        check((last_force & sense_sel) !== 8'h00 &&
              clock_count - rise_clock[bit_index(sense_sel) & 7] >= ON_CLOCKS, ON_WAIT,
              $sformatf("edge %0d: sense to %b, %0d clocks after its force gate", n, sense_sel,
                        clock_count - rise_clock[bit_index(sense_sel) & 7]));
      if (drops !== 8'h00) drop_clock = clock_count;
      for (int i = 0; i < 8; i++)
        if (rises[i]) begin
          rise_clock[i] = clock_count;
          changes++;
          if (clock_count - drop_clock == OFF_CLOCKS) queued++;
          check(clock_count - drop_clock >= OFF_CLOCKS, OFF_WAIT,
                $sformatf("edge %0d: force %0d on %0d clocks after a gate dropped", n, i,
                          clock_count - drop_clock));
          check(held(i), RANGE_HELD, $sformatf("edge %0d: force %0d on, not held on RANGE", n, i));
        end

      last = pins_at[clock_count % HISTORY];
      if (step >= 15 + ON_CLOCKS && clock_count - steady_since >= REACH_CLOCKS)
        check(force_sel === 8'd1 << last && sense_sel === 8'd1 << last, RANGE_REACHED,
              $sformatf("edge %0d: force %b sense %b, RANGE %0d for %0d clocks", n, force_sel,
                        sense_sel, last, clock_count - steady_since));
    end
    last_force = force_sel;
    last_sense = sense_sel;

    if (skew_window && ((force_sel | sense_sel) & ~skew_allowed) !== 8'h00) skew_selections++;
  endtask

  task automatic check_clock(input int n);
    int step, since;
    kind_t kind;
    logic [5:0] code;
    step = n < 2 ? 0 : n - 2;
    code = step <= 11 ? trial_code(step / 2, final_code) : final_code[5:0];

    check(fol      === (step % 2 == 0 && step <= 12), SEQUENCE, $sformatf("edge %0d: fol %b", n, fol));
    check(tie      === (step % 2 == 1 && step <= 11), SEQUENCE, $sformatf("edge %0d: tie %b", n, tie));
    check(cal_half === (step <= 11), SEQUENCE, $sformatf("edge %0d: cal_half %b", n, cal_half));
    check(iso      === (step >= 13), SEQUENCE, $sformatf("edge %0d: iso %b", n, iso));
    check(park     === (step < 13), SEQUENCE, $sformatf("edge %0d: park %b", n, park));
    check(cmp_en   === (step < 14), SEQUENCE, $sformatf("edge %0d: cmp_en %b", n, cmp_en));
    check(cal_done === (step >= 14), SEQUENCE, $sformatf("edge %0d: cal_done %b", n, cal_done));
    check(trim === code, SEQUENCE, $sformatf("edge %0d: trim %b, expected %b", n, trim, code));

    check_range(n, step);

    // The source follows GAIN_CAL two edges late, from a rise that the edge
    // register sees after cal_done, which is a rise at edge 15 or later.
    since = n < 3 ? -1 : gain_cal_since_at_edge[(n - 2) % 8];
    if (since >= 15)
      kind = GAIN_CAL_READ;
    else if (since >= 0)
      kind = reset_in_read ? GAIN_CAL_RESET : GAIN_CAL_IGNORED;
    else
      kind = GAIN_CAL_READ;
    if (since >= 0) gain_cal_high_clocks[kind]++;
    check(gain_cal_on === (since >= 15), kind,
          $sformatf("edge %0d: gain_cal_on %b, GAIN_CAL high since edge %0d", n, gain_cal_on, since));
  endtask

  always @(negedge clk)
    if (monitor_on && edges > 0) check_clock(edges);

  // stimulus helpers
  function automatic int random_below(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic assert_reset();
    @(negedge clk);
    #(1 + random_below(1900));
    rst_n = 1'b0;
    monitor_on = 1'b0;
    #10;
    check({cal_done, iso, park, tie, fol, cmp_en, cal_half} === 7'b0010111 &&
          trim === 6'b100000 && force_sel === 8'h00 && sense_sel === 8'h80, RESET_STATE,
          $sformatf("state right after reset %h", pins_out));
    check(gain_cal_on === 1'b0, GAIN_CAL_RESET, $sformatf("gain_cal_on %b right after reset", gain_cal_on));
  endtask

  task automatic release_reset(input int delay_ns, output time release_time);
    @(posedge clk);
    #(delay_ns);
    rst_n = 1'b1;
    release_time = $time;
    edges = 0;
    gain_cal_since = -1;
    last_force = 8'h00;
    last_sense = 8'h80;
    drop_clock = -HISTORY;
    monitor_on = 1'b1;
  endtask

  // a reset that arrives in the middle of a calibration or of operation
  task automatic interrupted_calibration();
    time release_time;
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(1 + random_below(3998), release_time);
    repeat (1 + random_below(CAL_CLOCKS + 4)) @(posedge clk);
  endtask

  // range changes after calibration
  task automatic change_range(input int pattern);
    logic [2:0] target, previous;
    target = random_below(8);
    previous = range;
    case (pattern % 6)
      0: begin
        @(posedge clk);
        #(1 + random_below(3998));
        range = target;
      end
      1: begin
        // one bit on each of three edges
        for (int i = 0; i < 3; i++) begin
          @(posedge clk);
          #(1 + random_below(3998));
          range[i] = target[i];
        end
      end
      2: begin
        // bits split just before and just after an edge
        @(negedge clk);
        #(PERIOD_NS / 2 - 1);
        range[0] = target[0];
        #2;
        range[2:1] = target[2:1];
      end
      3: begin
        // a one-clock glitch on the pins
        @(posedge clk);
        #(1 + random_below(3998));
        range = ~range;
        @(posedge clk);
        #(1 + random_below(3998));
        range = ~range;
      end
      4: begin
        // a second code while the first change is under way
        @(posedge clk);
        #(1 + random_below(3998));
        range = target;
        repeat (3 + random_below(ON_CLOCKS + OFF_CLOCKS)) @(posedge clk);
        #(1 + random_below(3998));
        range = random_below(8);
      end
      5: begin
        // a code held over two edges, then the previous one again
        @(posedge clk);
        #(1 + random_below(3998));
        range = target;
        repeat (2) @(posedge clk);
        #(1 + random_below(3998));
        range = previous;
      end
    endcase
    repeat (5 + random_below(REACH_CLOCKS)) @(posedge clk);
  endtask

  // GAIN_CAL moves away from clock edges
  task automatic raise_gain_cal();
    @(posedge clk);
    #(1 + random_below(PERIOD_NS - 2));
    gain_cal = 1'b1;
    reset_in_read = 1'b0;
  endtask

  task automatic lower_gain_cal();
    @(posedge clk);
    #(1 + random_below(PERIOD_NS - 2));
    gain_cal = 1'b0;
  endtask

  // gain calibration after each calibration, one plan in turn
  typedef enum int {
    NORMAL_READ, HELD_THROUGH_RESET, RAISED_IN_CALIBRATION, RELEASED_MID_READ, RESET_IN_READ, PLANS
  } plan_t;

  task automatic gain_calibration(input plan_t plan, input int pattern);
    time release_time;
    case (plan)
      HELD_THROUGH_RESET, RAISED_IN_CALIBRATION: begin
        // still high from before cal_done, so ignored until it rises again
        repeat (2 + random_below(6)) @(posedge clk);
        lower_gain_cal();
        repeat (random_below(3)) @(posedge clk);
      end
      RELEASED_MID_READ: begin
        // from a one-clock pulse to a few clocks on
        raise_gain_cal();
        repeat (random_below(6)) @(posedge clk);
        lower_gain_cal();
        repeat (random_below(4)) @(posedge clk);
      end
      RESET_IN_READ: begin
        // GAIN_CAL stays high through the reset and the new calibration
        raise_gain_cal();
        repeat (3 + random_below(4)) @(posedge clk);
        assert_reset();
        reset_in_read = 1'b1;
        repeat (2) @(posedge clk);
        release_reset(1 + random_below(PERIOD_NS - 2), release_time);
        repeat (CAL_CLOCKS + 2 + random_below(6)) @(posedge clk);
        lower_gain_cal();
        repeat (random_below(3)) @(posedge clk);
      end
      default: ;
    endcase

    // a read over a range change, which RANGE still drives
    raise_gain_cal();
    repeat (2 + random_below(3)) @(posedge clk);
    change_range(pattern);
    lower_gain_cal();
    repeat (4) @(posedge clk);
  endtask

  // one calibration from a reset in operation
  int  case_count = 0;
  int  late_moves = 0;
  time done_time;

  always @(posedge cal_done) done_time = $time;

  task automatic calibrate(input int offset, input int step, input int listed_code);
    time release_time, first_edge;
    int delay_ns, residual, raise_clock, late_edge;
    bit in_reach;
    plan_t plan;

    plan = plan_t'(case_count % PLANS);
    raise_clock = random_below(CAL_CLOCKS - 2);

    // GAIN_CAL raised just before the reset or within it
    if (plan == HELD_THROUGH_RESET && random_below(2)) raise_gain_cal();
    assert_reset();
    if (plan == HELD_THROUGH_RESET) gain_cal = 1'b1;
    offset_uv = offset;
    step_uv = step;
    final_code = expected_code(offset, step);
    if (listed_code >= 0)
      check(final_code == listed_code, CASE_LIST,
            $sformatf("model gives code %0d for listed offset %0d uV, listed %0d",
                      final_code, offset, listed_code));
    repeat (2) @(posedge clk);

    // release phase from just after an edge to just before the next
    case (case_count % 4)
      0: delay_ns = 1;
      1: delay_ns = PERIOD_NS - 1;
      default: delay_ns = 1 + random_below(PERIOD_NS - 2);
    endcase
    done_time = 0;
    release_reset(delay_ns, release_time);
    first_edge = release_time - delay_ns + PERIOD_NS;

    // RANGE moves freely up to edge 8, stays for the close at edge 14, and in
    // some cases moves once more after edge 10, 11, 12 or 13
    late_edge = case_count % 7 == 3 ? 10 + random_below(4) : 0;
    for (int i = 0; i < CAL_CLOCKS - 2; i++) begin
      @(posedge clk);
      #(1 + random_below(PERIOD_NS - 2));
      if (i < 8 && random_below(2)) range = random_below(8);
      if (i + 1 == late_edge) range = range ^ (3'd1 + 3'(random_below(7)));
      if (plan == RAISED_IN_CALIBRATION && i == raise_clock) gain_cal = 1'b1;
    end
    repeat (4) @(posedge clk);

    // cal_done on the sixteenth edge after release, at most 64 us
    check(done_time == first_edge + (CAL_CLOCKS - 1) * PERIOD_NS, CAL_DONE_TIMING,
          $sformatf("cal_done at %0t ns, released at %0t ns", done_time, release_time));
    check(done_time > release_time && done_time - release_time <= CAL_CLOCKS * PERIOD_NS,
          CAL_DONE_TIMING,
          $sformatf("cal_done %0t ns after release", done_time - release_time));

    // search result and residual of the trimmed op-amp
    check(trim === final_code[5:0], CODE,
          $sformatf("offset %0d uV step %0d uV: code %0d, expected %0d",
                    offset, step, trim, final_code));
    residual = vos_uv(offset, step, trim, cal_half);
    in_reach = 2 * offset > -65 * step && 2 * offset <= 63 * step;
    if (in_reach)
      check(2 * residual >= -step && 2 * residual <= step, RESIDUAL,
            $sformatf("offset %0d uV step %0d uV: residual %0d uV", offset, step, residual));
    else
      check(trim === (offset > 0 ? 6'd63 : 6'd0), CODE,
            $sformatf("offset %0d uV beyond reach: code %0d", offset, trim));

    // a close on the code before a late move is put right
    if (late_edge > 0) begin
      repeat (REACH_CLOCKS - 4) @(posedge clk);
      @(negedge clk);
      check(force_sel === 8'd1 << range && sense_sel === 8'd1 << range, CLOSE_RANGE,
            $sformatf("force %b sense %b %0d clocks after RANGE moved to %0d near the close",
                      force_sel, sense_sel, REACH_CLOCKS + 14 - late_edge, range));
      late_moves++;
    end

    gain_calibration(plan, case_count);
    case_count++;
  endtask

  // Skewed writes: the three bits land up to half a clock apart, in a given
  // order and at a given phase after an edge, and every clock that selects a
  // third range is counted until the change has ended.
  int skew_changes = 0;
  int third_codes = 0;

  task automatic skewed_change(input logic [2:0] target, input int phase_ns, input int middle_ns,
                               input int last_ns, input int first, input int second, input int third);
    int started;
    logic [2:0] previous;
    previous = range;
    skew_allowed = (8'd1 << range) | (8'd1 << target);
    @(posedge clk);
    #(phase_ns);
    skew_window = 1'b1;
    started = clock_count;
    range[first] = target[first];
    #(middle_ns);
    range[second] = target[second];
    #(last_ns - middle_ns);
    range[third] = target[third];
    if (clock_count > started && pins_at[clock_count % HISTORY] !== previous &&
        pins_at[clock_count % HISTORY] !== target)
      third_codes++;

    // ended once sense and force sit on the new range and the old gate has had
    // its wait, or at the latest time a correct controller could need
    do begin
      @(negedge clk);
      #1;
    end while (!(force_sel === 8'd1 << target && sense_sel === 8'd1 << target &&
                 clock_count - drop_clock >= OFF_CLOCKS) &&
               clock_count - started <= REACH_CLOCKS + OFF_CLOCKS + 1);
    skew_window = 1'b0;
    skew_changes++;
  endtask

  // every phase in steps of 250 ns, spreads up to 2 us, every distinct order,
  // both ways between codes that differ in every bit
  // Every write lands an odd multiple of 125 ns after an edge, so never on one.
  task automatic skewed_writes();
    logic [2:0] codes [0:3];
    int orders [0:5][0:2];
    codes = '{3'b011, 3'b000, 3'b001, 3'b010};
    orders = '{'{0, 1, 2}, '{0, 2, 1}, '{1, 0, 2}, '{1, 2, 0}, '{2, 0, 1}, '{2, 1, 0}};
    for (int pair = 0; pair < 4; pair++) begin
      @(posedge clk);
      #(PERIOD_NS / 4);
      range = codes[pair];
      repeat (REACH_CLOCKS + OFF_CLOCKS) @(posedge clk);
      for (int phase = 0; phase < 16; phase++)
        for (int last = 0; last <= 8; last++)
          for (int middle = 0; middle <= 2; middle++)
            for (int order = 0; order < 6; order++) begin
              // bits that land together need one order only
              if (last == 0 && middle > 0) continue;
              if ((middle == 0 || last == 0) && orders[order][0] > orders[order][1]) continue;
              if ((middle == 2 || last == 0) && orders[order][1] > orders[order][2]) continue;
              skewed_change(~codes[pair], 125 + 250 * phase, 250 * (last * middle / 2), 250 * last,
                            orders[order][0], orders[order][1], orders[order][2]);
              skewed_change(codes[pair], 125 + 250 * phase, 250 * (last * middle / 2), 250 * last,
                            orders[order][0], orders[order][1], orders[order][2]);
            end
    end
  endtask

  // listed cases
  int case_offset [0:MAX_CASES-1];
  int case_step   [0:MAX_CASES-1];
  int case_code   [0:MAX_CASES-1];
  int listed = 0;

  task automatic read_cases(input string path);
    int fd, offset, step, code, fields;
    string line, word, rest;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open case list %s", path);
    while ($fgets(line, fd) > 0) begin
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%d %d %d %s", offset, step, code, rest);
      if (fields != 3 || step <= 0 || step % 2 != 0 || code < 0 || code > 63 ||
          listed == MAX_CASES)
        $fatal(1, "garbled case line in %s: %s", path, line);
      case_offset[listed] = offset;
      case_step[listed] = step;
      case_code[listed] = code;
      listed++;
    end
    $fclose(fd);
    if (listed == 0) $fatal(1, "no cases in %s", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= given");
    read_cases(path);

    rst_n = 1'b0;
    range = 3'd7;
    offset_uv = 0;
    step_uv = 500;
    repeat (2) @(posedge clk);

    // listed offsets with their codes
    for (int i = 0; i < listed; i++) calibrate(case_offset[i], case_step[i], case_code[i]);

    // quarter-step sweep past both ends of the reach
    for (int i = 0; i < 2; i++) begin
      int step;
      step = i == 0 ? 500 : 460;
      for (int k = -136; k <= 132; k++) begin
        if (k % 25 == 0) interrupted_calibration();
        calibrate(k * step / 4, step, -1);
      end
    end

    // random offsets and steps
    for (int i = 0; i < 100; i++)
      calibrate(random_below(36001) - 18000, 2 * (200 + random_below(81)), -1);

    skewed_writes();

    // every kind must have run, and each gain case with GAIN_CAL high
    for (int kind = 0; kind < KINDS; kind++)
      check(checks[kind] > 0, kind_t'(kind), "no check of this kind ran");
    check(gain_cal_high_clocks[GAIN_CAL_READ] > 0, GAIN_CAL_READ, "the source never turned on");
    check(gain_cal_high_clocks[GAIN_CAL_IGNORED] > 0, GAIN_CAL_IGNORED, "no held level was ignored");
    check(gain_cal_high_clocks[GAIN_CAL_RESET] > 0, GAIN_CAL_RESET, "no level was held through a reset in a read");

    check(queued > 0, OFF_WAIT, "no change waited for the one before");
    check(late_moves > 0, CLOSE_RANGE, "RANGE never moved near the close");

    $display("%0d calibrations, %0d with RANGE moved near the close", case_count, late_moves);
    $display("%0d range changes, %0d of them started as the one before ended", changes, queued);
    $display("%0d skewed changes, %0d with a third code at an edge", skew_changes, third_codes);
    $display("GAIN_CAL high on %0d clocks of reads, %0d ignored, %0d held through a reset in a read",
             gain_cal_high_clocks[GAIN_CAL_READ], gain_cal_high_clocks[GAIN_CAL_IGNORED],
             gain_cal_high_clocks[GAIN_CAL_RESET]);
    for (int kind = 0; kind < KINDS; kind++)
      $display("kind %s failed %0d of %0d", kind_name(kind_t'(kind)), failed[kind], checks[kind]);
    $display("failures = %0d", failures);
    $display("skew_selections = %0d", skew_selections);
    $finish;
  end

endmodule

// Self-checking testbench of pa_ctrl around a behavioural model of the path, detector and comparator.

`timescale 1ns / 1ns

module pa_ctrl_logic_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  logic       CAL_START = 1'b0;
  logic       LOAD = 1'b0;
  logic [4:0] BASE_IN = '0;
  logic [4:0] GAIN_IN = '0;
  logic       LOOP_IN = 1'b0;
  logic       CMP = 1'bx;  // the SR latch powers up undecided
  logic       CAL_LEVEL, CAL_DONE, CAL_FAIL, LOOP_EN, CMP_CLK;
  logic [4:0] BASE_CODE, GAIN_CODE;

  pa_ctrl dut (.*);

  always #5 CLK = ~CLK;

  localparam integer WAKE_CYCLES = 50;
  localparam integer REFERENCE_MDB = 12000;  // 12 dB of gain at both levels
  localparam integer SETTLE_NS = 25;  // path and detector after a one-code move
  localparam integer LEAP_NS = 100;  // after a jump of the codes or a switch of level or loop
  localparam integer START_CYCLES = 12;  // extra settling before the first strobe of a step
  localparam integer IDLE_SHIFT_MDB = -350;  // small-signal gain at gain codes above 0, loop off
  localparam integer WAKE_NS = 400;  // driver and detector, inside the 500 ns wait
  localparam integer DECISION_NS = 1;

  // SCOREBOARD
  integer checks = 0;
  integer failures = 0;

  task automatic check(input string name, input logic condition);
    checks = checks + 1;
    if (condition !== 1'b1) begin
      failures = failures + 1;
      // Only the first hundred are listed, so a broken controller does not flood the log.
      if (failures <= 100)
        $display("FAIL %s (t=%0t base=%0d gain=%0d loop=%b level=%b done=%b fail=%b)", name, $time,
                 BASE_CODE, GAIN_CODE, LOOP_EN, CAL_LEVEL, CAL_DONE, CAL_FAIL);
    end
  endtask

  // PATH MODEL
  // Gain in mdB at -12 dBm against the base code, and the change at the second level against the
  // loop-gain code. Code 0 has no loop action, so it also stands for the loop switched off.
  integer base_gain_mdb[0:31];
  integer second_level_mdb[0:31];
  integer slope_first_uv = 45000;  // detector slope per dB at the first trip
  integer slope_second_uv = 60000;
  integer offset_uv = 0;  // comparator input offset

  logic [4:0] settled_base;
  logic [4:0] settled_gain;
  logic       settled_loop;
  logic       settled_level;
  integer     pd_fall_ns = 0;

  // Each change reaches the detector's output SETTLE_NS later, in order.
  // A jump of more than one code takes the path LEAP_NS to follow, as does a switch of loop or level.
  function automatic integer settle_ns(input logic [4:0] from, input logic [4:0] to);
    integer jump;
    if (^from === 1'bx) return LEAP_NS;
    jump = integer'(to) - integer'(from);
    return (jump > 1 || jump < -1) ? LEAP_NS : SETTLE_NS;
  endfunction

  always @(BASE_CODE) settled_base <= #(settle_ns(settled_base, BASE_CODE)) BASE_CODE;
  always @(GAIN_CODE) settled_gain <= #(settle_ns(settled_gain, GAIN_CODE)) GAIN_CODE;
  always @(LOOP_EN) settled_loop <= #LEAP_NS LOOP_EN;
  always @(CAL_LEVEL) settled_level <= #LEAP_NS CAL_LEVEL;
  always @(negedge PD) pd_fall_ns = $time;

  function automatic logic reached(input integer gain_mdb, input integer slope_uv);
    // detector output less the reference, in nV
    return slope_uv * (gain_mdb - REFERENCE_MDB) + 1000 * offset_uv >= 0;
  endfunction

  function automatic integer path_gain_mdb(input logic [4:0] base, input logic [4:0] gain,
                                           input logic loop, input logic level);
    if (!level) return base_gain_mdb[base] + (gain == 5'd0 ? 0 : IDLE_SHIFT_MDB);
    return base_gain_mdb[base] + second_level_mdb[loop ? gain : 5'd0];
  endfunction

  // A sleeping or waking path gives no output, which reads as not reached.
  function automatic logic path_reached();
    logic awake;
    awake = !PD && ($time - pd_fall_ns >= WAKE_NS);
    if (!awake || ^{settled_base, settled_gain, settled_loop, settled_level} === 1'bx) return 1'b0;
    return reached(path_gain_mdb(settled_base, settled_gain, settled_loop, settled_level),
                   settled_level ? slope_second_uv : slope_first_uv);
  endfunction

  // EXPECTED SEARCH RESULT
  // First code at or above the reference, 32 when none is.
  function automatic integer first_base();
    for (integer code = 0; code < 32; code++)
      if (reached(base_gain_mdb[code], slope_first_uv)) return code;
    return 32;
  endfunction

  function automatic integer first_gain(input integer base);
    for (integer code = 0; code < 32; code++)
      if (reached(base_gain_mdb[base] + second_level_mdb[code], slope_second_uv)) return code;
    return 32;
  endfunction

  // CYCLE MONITOR
  integer     cycle = 0;  // rising clock edges so far
  integer     abort_cycle = -100;  // last edge with RST_N low, PD or LOAD high
  integer     pd_quiet = 0;  // edges since PD was last seen high
  integer     reset_quiet = 0;  // edges since RST_N was last seen low
  integer     change_cycle = -100;  // last edge that moved a code or the level
  integer     strobe_cycle = -100;
  integer     final_sample_cycle = -100;
  integer     strobes = 0;
  logic       start_requested = 1'b0;
  logic       step_continues = 1'b0;
  logic [4:0] edge_base;
  logic [4:0] edge_gain;
  logic       edge_loop;
  logic       edge_level;
  logic       edge_done;
  logic [4:0] strobe_base;
  logic [4:0] strobe_gain;
  logic       strobe_loop;
  logic       strobe_level;
  logic       strobe_fail;
  logic       strobe_reached;

  always @(posedge CLK) begin
    cycle = cycle + 1;
    edge_base = BASE_CODE;
    edge_gain = GAIN_CODE;
    edge_loop = LOOP_EN;
    edge_level = CAL_LEVEL;
    edge_done = CAL_DONE;
    if (PD || LOAD || !RST_N) abort_cycle = cycle;
    pd_quiet = PD ? 0 : pd_quiet + 1;
    reset_quiet = !RST_N ? 0 : reset_quiet + 1;
    #1;

    if (abort_cycle != cycle && RST_N) begin
      // Strobe cycle
      if (cycle == strobe_cycle + 1) begin
        check("codes held through the strobe cycle",
              {BASE_CODE, GAIN_CODE, LOOP_EN, CAL_LEVEL} ==
              {strobe_base, strobe_gain, strobe_loop, strobe_level});
        check("strobe lasts one cycle", !CMP_CLK);
      end

      // Sample edge
      if (cycle == strobe_cycle + 2 && abort_cycle < strobe_cycle + 1) begin
        step_continues = !strobe_reached && (strobe_level ? strobe_gain : strobe_base) != 5'd31;
        if (!strobe_level && step_continues)
          check("base code steps up after its own decision",
                BASE_CODE == strobe_base + 5'd1 && GAIN_CODE == strobe_gain && !LOOP_EN &&
                !CAL_LEVEL && !CAL_DONE);
        else if (!strobe_level)
          check("base step ends on its own decision",
                BASE_CODE == strobe_base && GAIN_CODE == 5'd0 && LOOP_EN && CAL_LEVEL &&
                CAL_FAIL == !strobe_reached && !CAL_DONE);
        else if (step_continues)
          check("gain code steps up after its own decision",
                GAIN_CODE == strobe_gain + 5'd1 && BASE_CODE == strobe_base && LOOP_EN &&
                CAL_LEVEL && !CAL_DONE);
        else begin
          check("gain step ends on its own decision",
                GAIN_CODE == strobe_gain && BASE_CODE == strobe_base && LOOP_EN && CAL_LEVEL &&
                CAL_FAIL == (strobe_fail || !strobe_reached) && !CAL_DONE);
          final_sample_cycle = cycle;
        end
      end

      // Commit
      if (cycle == final_sample_cycle + 1 && abort_cycle < final_sample_cycle + 1)
        check("no CAL_DONE one cycle after the last sample", !CAL_DONE);
      if (cycle == final_sample_cycle + 2 && abort_cycle < final_sample_cycle + 1)
        check("CAL_DONE two cycles after the last sample", CAL_DONE);
      if (CAL_DONE && !edge_done)
        check("CAL_DONE only after an unbroken last sample",
              cycle == final_sample_cycle + 2 && abort_cycle < final_sample_cycle + 1);
    end

    // Codes move on a sample, an abort or a search start only.
    if ({BASE_CODE, GAIN_CODE, LOOP_EN, CAL_LEVEL} != {edge_base, edge_gain, edge_loop, edge_level})
        begin
      change_cycle = cycle;
      if (abort_cycle != cycle && cycle != strobe_cycle + 2) begin
        check("codes move off a sample edge only at a search start",
              start_requested && BASE_CODE == 5'd0 && GAIN_CODE == 5'd0 && !LOOP_EN && !CAL_LEVEL &&
              !CAL_DONE);
        start_requested = 1'b0;
        step_continues = 1'b0;
      end
    end else if (edge_done && !CAL_DONE && abort_cycle != cycle) begin
      start_requested = 1'b0;
      step_continues = 1'b0;
    end
  end

  // STROBE MONITOR AND COMPARATOR MODEL
  // The comparator decides on the strobe's rising edge and its SR latch holds the decision.
  always @(posedge CMP_CLK) begin
    logic decision;
    strobes = strobes + 1;
    decision = path_reached();
    check("no strobe while PD is high", !PD);
    check("no strobe before the wake wait ends",
          pd_quiet >= WAKE_CYCLES && reset_quiet >= WAKE_CYCLES);
    check("codes settle three cycles before the strobe",
          {BASE_CODE, GAIN_CODE, LOOP_EN, CAL_LEVEL} == {edge_base, edge_gain, edge_loop, edge_level}
          && cycle - change_cycle >= 3);
    if (step_continues) check("search step is five cycles", cycle - strobe_cycle == 5);
    else check("first strobe of a step START_CYCLES + 3 cycles after it starts",
               cycle == change_cycle + 3 + START_CYCLES);
    step_continues = 1'b0;
    strobe_cycle = cycle;
    strobe_base = BASE_CODE;
    strobe_gain = GAIN_CODE;
    strobe_loop = LOOP_EN;
    strobe_level = CAL_LEVEL;
    strobe_fail = CAL_FAIL;
    strobe_reached = decision;
    #DECISION_NS CMP = decision;
  end

  // Raw PD holds the strobe low at once, whatever the clock does.
  always @(PD or CMP_CLK) begin
    #DECISION_NS;
    if (PD) check("CMP_CLK low while PD is high", !CMP_CLK);
  end

  // STIMULUS
  task automatic cycles(input integer count);
    repeat (count) @(negedge CLK);
  endtask

  task automatic pulse_start;
    CAL_START = 1'b1;
    start_requested = 1'b1;
    cycles(1);
    CAL_START = 1'b0;
  endtask

  task automatic load(input logic [4:0] base, input logic [4:0] gain, input logic loop);
    BASE_IN = base;
    GAIN_IN = gain;
    LOOP_IN = loop;
    LOAD = 1'b1;
    start_requested = 1'b0;
    cycles(1);
    LOAD = 1'b0;
  endtask

  task automatic power_down(input integer count);
    PD = 1'b1;
    cycles(count);
    PD = 1'b0;
  endtask

  task automatic wait_done(input integer limit);
    integer waited;
    waited = 0;
    while (!CAL_DONE && waited < limit) begin
      cycles(1);
      waited++;
    end
  endtask

  task automatic wake;
    cycles(WAKE_CYCLES + 2);
  endtask

  // GAIN TABLES
  integer seed;
  integer offsets_uv[5] = '{-9000, -4000, 0, 4000, 9000};
  integer pd_lengths[3] = '{1, 4, 80};

  function automatic integer uniform(input integer low, input integer high);
    return low + {$random(seed)} % (high - low + 1);
  endfunction

  task automatic random_tables(input integer base_start, input integer second_start);
    integer gain;
    gain = base_start;
    for (integer code = 0; code < 32; code++) begin
      base_gain_mdb[code] = gain;
      gain = gain + uniform(140, 300);
    end
    gain = second_start;
    for (integer code = 0; code < 32; code++) begin
      second_level_mdb[code] = gain;
      gain = gain + uniform(60, 200);
    end
  endtask

  task automatic linear_tables(input integer base_start, input integer base_step,
                               input integer second_start, input integer second_step);
    for (integer code = 0; code < 32; code++) begin
      base_gain_mdb[code] = base_start + code * base_step;
      second_level_mdb[code] = second_start + code * second_step;
    end
  endtask

  // SEARCH CASES
  // Runs one search from loaded codes and checks the held codes against the model's first codes
  // at or above the reference, then holds the result through power-down pulses.
  task automatic calibrate(input string name, input logic [4:0] old_base, input logic [4:0] old_gain,
                           input logic old_loop);
    integer base_first, gain_first, base_held, gain_held, strobes_before;
    logic fail;
    base_first = first_base();
    base_held = base_first > 31 ? 31 : base_first;
    gain_first = first_gain(base_held);
    gain_held = gain_first > 31 ? 31 : gain_first;
    fail = base_first > 31 || gain_first > 31;

    load(old_base, old_gain, old_loop);
    strobes_before = strobes;
    pulse_start;
    wait_done(2 * (32 * 5 + START_CYCLES) + 20);
    check($sformatf("%s: search ends with CAL_DONE", name), CAL_DONE);
    check($sformatf("%s: base code %0d held", name, base_held), BASE_CODE == base_held);
    check($sformatf("%s: gain code %0d held", name, gain_held), GAIN_CODE == gain_held);
    check($sformatf("%s: CAL_FAIL %b", name, fail), CAL_FAIL == fail);
    check($sformatf("%s: loop on at the second level", name), LOOP_EN && CAL_LEVEL);
    check($sformatf("%s: one strobe a step", name),
          strobes - strobes_before == base_held + gain_held + 2);

    // Codes held through power-down
    cycles(10);
    foreach (pd_lengths[i]) begin
      power_down(pd_lengths[i]);
      cycles(3);
      check($sformatf("%s: codes held through a %0d-cycle PD", name, pd_lengths[i]),
            BASE_CODE == base_held && GAIN_CODE == gain_held && LOOP_EN);
    end
    wake;
  endtask

  // ABORT CASES
  localparam integer ABORT_PD = 0;
  localparam integer ABORT_LOAD = 1;
  localparam integer ABORT_BOTH = 2;
  localparam logic [4:0] OLD_BASE = 5'd12;
  localparam logic [4:0] OLD_GAIN = 5'd20;
  localparam logic [4:0] LOAD_BASE = 5'd3;
  localparam logic [4:0] LOAD_GAIN = 5'd27;
  integer held_base, held_gain;

  // Starts a search from known codes, waits for the step at one code of one level, and asserts
  // PD, LOAD or both in one cycle of it. Cycles 0 to 4 are settle, settle, settle, strobe and
  // sample, and on the last gain step cycles 5 and 6 wait for the commit and 7 follows CAL_DONE.
  // The step at code 0 starts a level and has START_CYCLES more settling cycles ahead of these.
  task automatic abort_step(input logic level, input logic [4:0] code, input integer step_cycle,
                            input integer kind, input integer length, input logic last_step);
    string  name, kind_name, level_name;
    integer waited, strobes_before;
    logic   aborts, started, found, old_loop;
    kind_name = "PD with LOAD";
    if (kind == ABORT_PD) kind_name = "PD";
    if (kind == ABORT_LOAD) kind_name = "LOAD";
    level_name = level ? "gain" : "base";
    name = $sformatf("%s %0d cycle(s) in cycle %0d of the %s step at code %0d", kind_name, length,
                     step_cycle, level_name, code);
    aborts = !last_step || step_cycle < 7 + (code == 5'd0 ? START_CYCLES : 0);
    old_loop = length == 1;

    // The old base code is not 0, so the search start shows.
    load(OLD_BASE, OLD_GAIN, old_loop);
    CAL_START = 1'b1;
    start_requested = 1'b1;
    waited = 0;
    started = 1'b0;
    found = 1'b0;
    while (!found && waited < 2 * (32 * 5 + START_CYCLES) + 20) begin
      cycles(1);
      CAL_START = 1'b0;
      waited++;
      started = started || (BASE_CODE == 5'd0 && !LOOP_EN && !CAL_LEVEL);
      found = started && !CAL_DONE && (level ? CAL_LEVEL && GAIN_CODE == code
                                             : !CAL_LEVEL && BASE_CODE == code);
    end
    check($sformatf("%s: step reached", name), found);
    if (!found) return;

    cycles(step_cycle);
    BASE_IN = LOAD_BASE;
    GAIN_IN = LOAD_GAIN;
    LOOP_IN = 1'b0;
    if (kind != ABORT_LOAD) PD = 1'b1;
    if (kind != ABORT_PD) LOAD = 1'b1;
    strobes_before = strobes;
    cycles(length);
    PD = 1'b0;
    LOAD = 1'b0;

    if (!aborts)
      check($sformatf("%s: result kept after CAL_DONE", name),
            kind == ABORT_LOAD ? BASE_CODE == LOAD_BASE && GAIN_CODE == LOAD_GAIN && !LOOP_EN
                               : BASE_CODE == held_base && GAIN_CODE == held_gain && LOOP_EN);
    else if (kind == ABORT_LOAD)
      check($sformatf("%s: aborts and writes the inputs", name),
            BASE_CODE == LOAD_BASE && GAIN_CODE == LOAD_GAIN && !LOOP_EN && !CAL_LEVEL &&
            !CAL_DONE && !CAL_FAIL);
    else
      check($sformatf("%s: aborts and restores the old codes", name),
            BASE_CODE == OLD_BASE && GAIN_CODE == OLD_GAIN && LOOP_EN == old_loop && !CAL_LEVEL &&
            !CAL_DONE && !CAL_FAIL);
    if (kind != ABORT_LOAD) check($sformatf("%s: no strobe", name), strobes == strobes_before);

    cycles(WAKE_CYCLES + 30);
    if (aborts)
      check($sformatf("%s: stays stopped", name),
            strobes == strobes_before && !CAL_DONE && !CAL_LEVEL &&
            (kind == ABORT_LOAD ? BASE_CODE == LOAD_BASE && GAIN_CODE == LOAD_GAIN
                                : BASE_CODE == OLD_BASE && GAIN_CODE == OLD_GAIN));
  endtask

  // Every cycle of the first, a middle and the last step of both levels.

  task automatic abort_sweep;
    logic [4:0] steps_code[6];
    logic       steps_level[6];
    logic       steps_last[6];
    held_base = first_base() > 31 ? 31 : first_base();
    held_gain = first_gain(held_base) > 31 ? 31 : first_gain(held_base);
    steps_code  = '{5'd0, 5'(held_base / 2), 5'(held_base), 5'd0, 5'(held_gain / 2), 5'(held_gain)};
    steps_level = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1};
    steps_last  = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
    for (integer step = 0; step < 6; step++)
      for (integer step_cycle = 0;
           step_cycle < (steps_last[step] ? 8 : 5) + (steps_code[step] == 5'd0 ? START_CYCLES : 0);
           step_cycle++)
        for (integer kind = ABORT_PD; kind <= ABORT_BOTH; kind++)
          for (integer length = 1; length <= 3; length += 2)
            abort_step(steps_level[step], steps_code[step], step_cycle, kind, length,
                       steps_last[step]);
  endtask

  // START AROUND POWER-DOWN
  task automatic start_after_pd(input string name, input integer pd_cycles,
                                input integer start_delay);
    integer base_held, gain_held;
    base_held = first_base();
    gain_held = first_gain(base_held);
    load(OLD_BASE, OLD_GAIN, 1'b1);
    PD = 1'b1;
    if (start_delay < 0) begin
      cycles(pd_cycles + start_delay);
      pulse_start;
      cycles(-start_delay - 1);
      PD = 1'b0;
    end else begin
      cycles(pd_cycles);
      PD = 1'b0;
      cycles(start_delay);
      pulse_start;
    end
    wait_done(WAKE_CYCLES + 2 * (32 * 5 + START_CYCLES) + 20);
    check($sformatf("%s: search completes", name), CAL_DONE);
    check($sformatf("%s: codes as on a woken path", name),
          BASE_CODE == base_held && GAIN_CODE == gain_held && !CAL_FAIL);
    wake;
  endtask

  initial begin
    seed = 20260;
    linear_tables(10500, 200, -2000, 100);

    // RESET
    cycles(2);
    RST_N = 1'b1;
    cycles(3);
    pulse_start;
    wait_done(WAKE_CYCLES + 2 * (32 * 5 + START_CYCLES) + 20);
    check("start during the wake wait after reset: search completes", CAL_DONE);
    check("start during the wake wait after reset: codes as on a woken path",
          BASE_CODE == first_base() && GAIN_CODE == first_gain(first_base()));
    wake;

    // SEARCHES OVER MADE-UP TABLES AND OFFSETS
    for (integer table_index = 0; table_index < 4; table_index++) begin
      random_tables(uniform(9800, 11200), uniform(-2600, -1200));
      foreach (offsets_uv[i]) begin
        offset_uv = offsets_uv[i];
        calibrate($sformatf("table %0d, offset %0d uV", table_index, offset_uv), 5'(uniform(1, 31)),
                  5'(uniform(0, 31)), 1'(uniform(0, 1)));
      end
    end
    offset_uv = 0;

    // Equal to the reference at code 17 and at gain code 9
    linear_tables(8600, 200, -1000 - 9 * 150, 150);
    base_gain_mdb[17] = REFERENCE_MDB;
    calibrate("reference met exactly", 5'd16, 5'd16, 1'b1);

    // A bump below the first crossing and a dip after it
    linear_tables(10000, 250, -2000, 120);
    base_gain_mdb[3] = 12100;
    second_level_mdb[6] = -2000 + 6 * 120 + 1500;
    calibrate("non-monotonic tables", 5'd16, 5'd16, 1'b1);

    // ENDS OF THE RANGE
    linear_tables(12300, 100, 100, 100);
    calibrate("reference at code 0 in both steps", 5'd16, 5'd16, 1'b1);
    offset_uv = -9000;
    calibrate("reference at code 0 with a negative offset", 5'd16, 5'd16, 1'b1);
    offset_uv = 0;

    linear_tables(12000 - 31 * 200, 200, -3100, 100);
    calibrate("reference at code 31 in both steps", 5'd16, 5'd16, 1'b1);

    linear_tables(9000, 80, -2000, 100);
    calibrate("base step passes code 31", 5'd16, 5'd16, 1'b1);

    linear_tables(10000, 200, -6000, 100);
    calibrate("gain step passes code 31", 5'd16, 5'd16, 1'b1);

    linear_tables(9000, 80, -6000, 100);
    calibrate("both steps pass code 31", 5'd16, 5'd16, 1'b0);
    offset_uv = 9000;
    calibrate("both steps pass code 31 with a positive offset", 5'd0, 5'd0, 1'b1);
    offset_uv = 0;

    // START AROUND POWER-DOWN
    linear_tables(10500, 200, -2000, 100);
    start_after_pd("start one cycle after PD falls", 20, 1);
    start_after_pd("start in the wake wait", 20, 25);
    start_after_pd("start during PD", 20, -5);
    start_after_pd("start in the last PD cycle", 20, -1);
    start_after_pd("start one cycle after a one-cycle PD", 1, 1);

    // PD AND LOAD ON EVERY CYCLE OF A STEP
    linear_tables(10500, 200, -2000, 100);
    abort_sweep;
    linear_tables(12300, 100, 100, 100);
    abort_sweep;
    linear_tables(9000, 80, -2000, 100);
    abort_sweep;

    // RESET OVER PD AND LOAD
    linear_tables(10500, 200, -2000, 100);
    load(OLD_BASE, OLD_GAIN, 1'b0);
    pulse_start;
    cycles(20);
    #2 PD = 1'b1;
    LOAD = 1'b1;
    RST_N = 1'b0;
    #1 check("reset mid-search wins over PD and LOAD without a clock edge",
             BASE_CODE == 5'd16 && GAIN_CODE == 5'd16 && LOOP_EN && !CAL_LEVEL && !CAL_DONE &&
             !CAL_FAIL && !CMP_CLK);
    cycles(3);
    PD = 1'b0;
    LOAD = 1'b0;
    RST_N = 1'b1;
    cycles(WAKE_CYCLES + 30);
    check("no search after reset without CAL_START",
          BASE_CODE == 5'd16 && GAIN_CODE == 5'd16 && LOOP_EN && !CAL_LEVEL && !CAL_DONE);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "pa_ctrl_logic_tb timed out");
  end

endmodule

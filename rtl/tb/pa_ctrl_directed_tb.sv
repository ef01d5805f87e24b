// Directed testbench for pa_ctrl with a threshold model of the comparator.

`timescale 1ns / 1ns

module pa_ctrl_directed_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       PD = 1'b0;
  logic       CAL_START = 1'b0;
  logic       LOAD = 1'b0;
  logic [4:0] BASE_IN = '0;
  logic [4:0] GAIN_IN = '0;
  logic       LOOP_IN = 1'b0;
  logic       CMP;
  logic       CAL_LEVEL, CAL_DONE, CAL_FAIL, LOOP_EN, CMP_CLK;
  logic [4:0] BASE_CODE, GAIN_CODE;

  integer checks = 0;
  integer failures = 0;
  integer base_threshold = 9;
  integer gain_threshold = 5;
  integer strobes = 0;
  integer strobe_width = 0;
  integer strobe_width_max = 0;
  logic   strobe_in_pd = 1'b0;

  pa_ctrl dut (.*);

  always #5 CLK = ~CLK;

  // COMPARATOR MODEL
  // The latch decides on the strobe's rising edge and holds, like the StrongARM's SR latch.
  always @(posedge CMP_CLK or negedge RST_N) begin
    if (!RST_N) CMP <= 1'b0;
    else if (!CAL_LEVEL) CMP <= (BASE_CODE >= base_threshold);
    else CMP <= (GAIN_CODE >= gain_threshold);
  end

  // STROBE MONITOR
  always @(posedge CLK) begin
    if (CMP_CLK) strobe_width <= strobe_width + 1;
    else strobe_width <= 0;
    if (strobe_width + 1 > strobe_width_max && CMP_CLK) strobe_width_max <= strobe_width + 1;
  end
  always @(posedge CMP_CLK) strobes = strobes + 1;
  // Look 1 ns after each change so that the gate's own zero-delay update has landed.
  always @(CMP_CLK or PD) #1 if (CMP_CLK && PD) strobe_in_pd = 1'b1;

  task automatic check(input string name, input logic condition);
    checks = checks + 1;
    if (condition) begin
      $display("PASS %s", name);
    end else begin
      failures = failures + 1;
      $display("FAIL %s (t=%0t base=%0d gain=%0d loop=%b level=%b done=%b fail=%b)", name, $time,
               BASE_CODE, GAIN_CODE, LOOP_EN, CAL_LEVEL, CAL_DONE, CAL_FAIL);
    end
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(negedge CLK);
  endtask

  task automatic pulse_start;
    CAL_START = 1'b1;
    cycles(1);
    CAL_START = 1'b0;
  endtask

  task automatic load(input logic [4:0] base, input logic [4:0] gain, input logic loop);
    BASE_IN = base;
    GAIN_IN = gain;
    LOOP_IN = loop;
    LOAD = 1'b1;
    cycles(1);
    LOAD = 1'b0;
  endtask

  // Waits for the end of a search, at most a given number of cycles.
  task automatic wait_done(input integer limit, output integer waited);
    waited = 0;
    while (!CAL_DONE && waited < limit) begin
      cycles(1);
      waited = waited + 1;
    end
  endtask

  // Counts the cycles until the base code leaves a value.
  task automatic wait_base_change(input integer limit, output integer waited);
    logic [4:0] start_code;
    start_code = BASE_CODE;
    waited = 0;
    while (BASE_CODE == start_code && waited < limit) begin
      cycles(1);
      waited = waited + 1;
    end
  endtask

  task automatic wait_state(input logic [1:0] wanted, input integer limit);
    integer waited;
    waited = 0;
    while (dut.state != wanted && waited < limit) begin
      cycles(1);
      waited = waited + 1;
    end
  endtask

  // Controller states, as encoded in pa_ctrl
  localparam logic [1:0] BASE_SEARCH = 2'd1;
  localparam logic [1:0] GAIN_SEARCH = 2'd2;
  localparam logic [1:0] COMMIT = 2'd3;

  integer waited;
  integer step_cycles;
  integer strobes_before;
  logic   loop_seen_high;
  logic   level_seen_high;

  initial begin
    // RESET
    cycles(2);
    check("reset codes 16", BASE_CODE == 16 && GAIN_CODE == 16);
    check("reset loop on, flags low", LOOP_EN && !CAL_LEVEL && !CAL_DONE && !CAL_FAIL);
    RST_N = 1'b1;

    // START DURING WAKE WAIT AFTER RESET
    cycles(3);
    pulse_start;
    wait_base_change(80, waited);
    check("start after reset waits for wake", waited >= 45 && BASE_CODE == 0);

    // BOTH SEARCHES
    loop_seen_high  = 1'b0;
    level_seen_high = 1'b0;
    strobes_before  = strobes;
    wait_base_change(30, step_cycles);
    check("first base step is 17 cycles", step_cycles == 17 && BASE_CODE == 1);
    wait_base_change(10, step_cycles);
    check("base step is five cycles", step_cycles == 5 && BASE_CODE == 2);
    while (!CAL_LEVEL && BASE_CODE < 31) begin
      if (LOOP_EN) loop_seen_high = 1'b1;
      cycles(1);
    end
    check("loop off during base search", !loop_seen_high);
    check("base held at first code over threshold", BASE_CODE == base_threshold);
    check("loop on and level high for gain search", LOOP_EN && CAL_LEVEL && GAIN_CODE == 0);
    wait_done(400, waited);
    check("search ends with CAL_DONE", CAL_DONE && !CAL_FAIL);
    check("gain held at first code over threshold", GAIN_CODE == gain_threshold);
    check("one strobe per step", strobes - strobes_before == base_threshold + gain_threshold + 2);
    check("strobe lasts one cycle", strobe_width_max == 1);
    cycles(20);
    check("codes stay after search", BASE_CODE == base_threshold && GAIN_CODE == gain_threshold);

    // PD HOLDS CODES
    PD = 1'b1;
    cycles(10);
    PD = 1'b0;
    check("PD keeps codes and done", BASE_CODE == base_threshold && GAIN_CODE == gain_threshold &&
          LOOP_EN && CAL_DONE);

    // START RIGHT AFTER PD FALLS
    cycles(1);
    pulse_start;
    wait_base_change(80, waited);
    check("start after PD waits 50 cycles", waited >= 48 && waited <= 51 && BASE_CODE == 0);
    check("search start clears done and loop", !CAL_DONE && !LOOP_EN && !CAL_LEVEL);
    wait_done(400, waited);
    check("second search completes", CAL_DONE && BASE_CODE == base_threshold);

    // BASE SEARCH PASSES 31
    base_threshold = 40;
    gain_threshold = 3;
    pulse_start;
    wait_done(600, waited);
    check("base search fails at 31", CAL_FAIL && CAL_DONE && BASE_CODE == 31);
    check("gain search still runs after base failure", GAIN_CODE == 3 && LOOP_EN);

    // GAIN SEARCH PASSES 31
    base_threshold = 4;
    gain_threshold = 40;
    pulse_start;
    wait_done(600, waited);
    check("gain search fails at 31", CAL_FAIL && CAL_DONE && GAIN_CODE == 31 && BASE_CODE == 4);
    cycles(10);
    check("failed code held at 31", GAIN_CODE == 31);

    // LOAD MID-STEP
    base_threshold = 9;
    gain_threshold = 5;
    pulse_start;
    wait_state(GAIN_SEARCH, 200);
    cycles(7);
    load(5'd3, 5'd27, 1'b0);
    check("LOAD aborts and writes", BASE_CODE == 3 && GAIN_CODE == 27 && !LOOP_EN);
    check("LOAD drops level and done", !CAL_LEVEL && !CAL_DONE && !CAL_FAIL);
    strobes_before = strobes;
    cycles(30);
    check("no strobe after LOAD", strobes == strobes_before && BASE_CODE == 3 && GAIN_CODE == 27);

    // PD MID-STEP
    load(5'd12, 5'd20, 1'b1);
    pulse_start;
    wait_state(GAIN_SEARCH, 200);
    cycles(8);
    strobe_in_pd = 1'b0;
    PD = 1'b1;
    cycles(1);
    check("PD restores codes", BASE_CODE == 12 && GAIN_CODE == 20 && LOOP_EN);
    check("PD drops level and done", !CAL_LEVEL && !CAL_DONE);
    cycles(10);
    PD = 1'b0;
    check("no strobe during PD", !strobe_in_pd);
    cycles(70);
    check("aborted search stays stopped", BASE_CODE == 12 && GAIN_CODE == 20 && !CAL_DONE);

    // PD ON THE STROBE CYCLE
    pulse_start;
    wait_state(GAIN_SEARCH, 200);
    while (!CMP_CLK) cycles(1);
    #1 PD = 1'b1;
    #1 check("raw PD blocks strobe", !CMP_CLK);
    cycles(3);
    PD = 1'b0;
    check("PD on strobe restores codes", BASE_CODE == 12 && GAIN_CODE == 20);
    cycles(60);

    // PD AFTER THE LAST DECISION
    for (integer delay = 0; delay < 3; delay++) begin
      pulse_start;
      wait_state(COMMIT, 400);
      cycles(delay);
      PD = 1'b1;
      cycles(1);
      PD = 1'b0;
      if (delay < 2)
        check($sformatf("PD %0d cycles after last sample discards it", delay + 1),
              !CAL_DONE && BASE_CODE == 12 && GAIN_CODE == 20);
      else
        check("PD three cycles after last sample keeps result",
              CAL_DONE && BASE_CODE == base_threshold && GAIN_CODE == gain_threshold);
      cycles(60);
    end

    // PD OR LOAD ON EACH CYCLE OF A STEP
    for (integer cycle = 0; cycle < 5; cycle++) begin
      load(5'd12, 5'd20, 1'b1);
      pulse_start;
      wait_state(GAIN_SEARCH, 400);
      while (dut.phase != cycle) cycles(1);
      PD = 1'b1;
      cycles(1);
      PD = 1'b0;
      check($sformatf("PD in step cycle %0d restores codes", cycle),
            BASE_CODE == 12 && GAIN_CODE == 20 && LOOP_EN && !CAL_LEVEL && !CAL_DONE);
      cycles(55);
      pulse_start;
      wait_state(GAIN_SEARCH, 400);
      while (dut.phase != cycle) cycles(1);
      load(5'd3, 5'd7, 1'b0);
      cycles(12);
      check($sformatf("LOAD in step cycle %0d writes inputs", cycle),
            BASE_CODE == 3 && GAIN_CODE == 7 && !LOOP_EN && !CAL_LEVEL && !CAL_DONE);
    end

    // PD AND LOAD TOGETHER
    load(5'd12, 5'd20, 1'b1);
    pulse_start;
    wait_state(GAIN_SEARCH, 400);
    PD = 1'b1;
    load(5'd1, 5'd2, 1'b0);
    PD = 1'b0;
    check("PD wins over LOAD in a search", BASE_CODE == 12 && GAIN_CODE == 20 && LOOP_EN);
    cycles(60);
    load(5'd9, 5'd5, 1'b1);

    // LOAD DURING PD
    PD = 1'b1;
    cycles(2);
    load(5'd1, 5'd1, 1'b0);
    check("PD takes precedence over LOAD", BASE_CODE == base_threshold && LOOP_EN);
    PD = 1'b0;
    cycles(60);

    // ASYNCHRONOUS RESET MID-SEARCH
    pulse_start;
    wait_state(BASE_SEARCH, 100);
    cycles(12);
    #2 RST_N = 1'b0;
    #1 check("reset acts without a clock", BASE_CODE == 16 && GAIN_CODE == 16 && LOOP_EN);
    cycles(2);
    RST_N = 1'b1;
    cycles(2);

    $display("pa_ctrl_directed_tb: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "pa_ctrl_directed_tb failed");
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "pa_ctrl_directed_tb timed out");
  end

endmodule

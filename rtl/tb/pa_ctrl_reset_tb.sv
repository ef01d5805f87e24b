// Reset test of pa_ctrl from power-up, counting unknown output bits with and without a clock in reset.

`timescale 1ns / 1ns

module pa_ctrl_reset_case #(
    parameter bit CLOCK_IN_RESET = 1'b1
) ();

  localparam integer RESET_NS = 100;
  localparam integer CYCLES_AFTER = 200;
  localparam integer START_CYCLE = 5;

  logic       CLK = 1'b0;
  logic       RST_N;  // unknown at power-up until the reset is asserted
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

  integer unknown_bits = 0;
  integer samples = 0;
  logic   clock_on = CLOCK_IN_RESET;
  logic   finished = 1'b0;

  always #5 if (clock_on) CLK = ~CLK;

  // Threshold comparator: decides on the strobe, holds in between.
  always @(posedge CMP_CLK) #1 CMP = CAL_LEVEL ? GAIN_CODE >= 5'd4 : BASE_CODE >= 5'd7;

  function automatic integer count_unknown(input logic [14:0] bits);
    integer count;
    count = 0;
    foreach (bits[i]) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(input string moment);
    integer count;
    count = count_unknown({CAL_LEVEL, CAL_DONE, CAL_FAIL, BASE_CODE, GAIN_CODE, LOOP_EN, CMP_CLK});
    samples++;
    unknown_bits += count;
    if (count != 0)
      $display("%s clock in reset, %s: %0d unknown output bits (%b %b %b %b %b %b %b)",
               CLOCK_IN_RESET ? "with" : "without", moment, count, CAL_LEVEL, CAL_DONE, CAL_FAIL,
               BASE_CODE, GAIN_CODE, LOOP_EN, CMP_CLK);
  endtask

  initial begin
    #1 RST_N = 1'b0;
    #1 sample("just after reset is asserted");
    repeat (4) begin
      #(RESET_NS / 5);
      sample("during reset");
    end
    #1 RST_N = 1'b1;
    #1 sample("just after reset is released");
    if (!CLOCK_IN_RESET) begin
      #10 clock_on = 1'b1;
      sample("as the clock starts");
    end

    // First cycles, with a search started early
    for (integer cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
      @(negedge CLK);
      sample($sformatf("cycle %0d after release", cycle));
      CAL_START = (cycle == START_CYCLE);
      @(posedge CLK);
      #1 sample($sformatf("edge %0d after release", cycle));
    end
    finished = 1'b1;
  end

endmodule

module pa_ctrl_reset_tb;

  pa_ctrl_reset_case #(.CLOCK_IN_RESET(1'b1)) clocked ();
  pa_ctrl_reset_case #(.CLOCK_IN_RESET(1'b0)) quiet ();

  initial begin
    wait (clocked.finished && quiet.finished);
    $display("samples = %0d", clocked.samples + quiet.samples);
    $display("unknown_outputs = %0d", clocked.unknown_bits + quiet.unknown_bits);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "pa_ctrl_reset_tb timed out");
  end

endmodule

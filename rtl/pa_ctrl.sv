// Start-up calibration controller for the PA driver's base and loop-gain codes.

`timescale 1ns / 1ns

module pa_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       CAL_START,
    input  logic       LOAD,
    input  logic [4:0] BASE_IN,
    input  logic [4:0] GAIN_IN,
    input  logic       LOOP_IN,
    input  logic       CMP,
    output logic       CAL_LEVEL,
    output logic       CAL_DONE,
    output logic       CAL_FAIL,
    output logic [4:0] BASE_CODE,
    output logic [4:0] GAIN_CODE,
    output logic       LOOP_EN,
    output logic       CMP_CLK
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [5:0] WAKE_CYCLES = 6'd50;  // 500 ns at 100 MHz
  localparam logic [2:0] STROBE_PHASE = 3'd3;
  localparam logic [2:0] SAMPLE_PHASE = 3'd4;
  localparam logic [1:0] COMMIT_CYCLES = 2'd2;
  localparam logic [3:0] START_CYCLES = 4'd12;  // extra settling before the first strobe of a step

  typedef enum logic [1:0] {
    IDLE,
    BASE_SEARCH,
    GAIN_SEARCH,
    COMMIT
  } state_t;

  state_t     state;
  logic [2:0] phase;  // 0..2 settle, 3 strobe, 4 sample
  logic [5:0] wake_count;
  logic [1:0] commit_count;
  logic [3:0] start_count;
  logic       start_pending;
  logic       start_previous;
  logic       strobe;
  logic [4:0] saved_base;
  logic [4:0] saved_gain;
  logic       saved_loop;

  logic start_edge;
  logic searching;
  logic awake;

  assign start_edge = CAL_START & ~start_previous;
  assign searching  = (state != IDLE);
  assign awake      = (wake_count == '0);

  // Raw PD gates the strobe so that the comparator never fires on a sleeping detector.
  assign CMP_CLK = strobe & ~PD;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state          <= IDLE;
      phase          <= '0;
      wake_count     <= WAKE_CYCLES;
      commit_count   <= '0;
      start_count    <= '0;
      start_pending  <= 1'b0;
      start_previous <= 1'b0;
      strobe         <= 1'b0;
      saved_base     <= RESET_CODE;
      saved_gain     <= RESET_CODE;
      saved_loop     <= 1'b1;
      BASE_CODE      <= RESET_CODE;
      GAIN_CODE      <= RESET_CODE;
      LOOP_EN        <= 1'b1;
      CAL_LEVEL      <= 1'b0;
      CAL_DONE       <= 1'b0;
      CAL_FAIL       <= 1'b0;
    end else begin
      start_previous <= CAL_START;
      strobe         <= 1'b0;

      // POWER-DOWN
      // PD outranks LOAD, so a LOAD while PD is high is dropped. A CAL_START is kept until the
      // wake wait ends.
      if (PD) begin
        wake_count <= WAKE_CYCLES;
        if (start_edge) start_pending <= 1'b1;
        if (searching) begin
          state     <= IDLE;
          phase     <= '0;
          BASE_CODE <= saved_base;
          GAIN_CODE <= saved_gain;
          LOOP_EN   <= saved_loop;
          CAL_LEVEL <= 1'b0;
          CAL_DONE  <= 1'b0;
          CAL_FAIL  <= 1'b0;
        end

      // DIRECT LOAD
      end else if (LOAD) begin
        if (!awake) wake_count <= wake_count - 1'b1;
        state         <= IDLE;
        phase         <= '0;
        start_pending <= 1'b0;
        BASE_CODE     <= BASE_IN;
        GAIN_CODE     <= GAIN_IN;
        LOOP_EN       <= LOOP_IN;
        CAL_LEVEL     <= 1'b0;
        CAL_DONE      <= 1'b0;
        CAL_FAIL      <= 1'b0;

      // WAKE WAIT
      end else if (!awake) begin
        wake_count <= wake_count - 1'b1;
        if (start_edge) start_pending <= 1'b1;

      // SEARCH START
      // The base search runs with the gain code at 0, where the gain search starts, because the
      // gain DAC's current moves the no-RF bias of the output stage a little even with the loop off.
      end else if (state == IDLE) begin
        if (start_edge || start_pending) begin
          start_pending <= 1'b0;
          saved_base    <= BASE_CODE;
          saved_gain    <= GAIN_CODE;
          saved_loop    <= LOOP_EN;
          state         <= BASE_SEARCH;
          phase         <= '0;
          start_count   <= START_CYCLES;
          BASE_CODE     <= '0;
          GAIN_CODE     <= '0;
          LOOP_EN       <= 1'b0;
          CAL_LEVEL     <= 1'b0;
          CAL_DONE      <= 1'b0;
          CAL_FAIL      <= 1'b0;
        end

      // FINAL DECISION HOLD
      end else if (state == COMMIT) begin
        if (commit_count == '0) begin
          state    <= IDLE;
          CAL_DONE <= 1'b1;
        end else begin
          commit_count <= commit_count - 1'b1;
        end

      // LEAP SETTLING
      // The jump from the held codes to code 0, and the switch of level, loop and reference, move
      // the path by several dB. The driver's gate feed takes about 100 ns to follow at ss_hot, so the
      // first decision of each step waits START_CYCLES more than a one-code move does.
      end else if (start_count != '0) begin
        start_count <= start_count - 1'b1;

      // SEARCH STEP
      end else if (phase != SAMPLE_PHASE) begin
        phase  <= phase + 1'b1;
        strobe <= (phase + 1'b1 == STROBE_PHASE);

      // A search that runs past code 31 holds 31, raises CAL_FAIL and goes on,
      // so a failed base search still runs the gain search and ends with CAL_DONE.
      end else if (state == BASE_SEARCH) begin
        phase <= '0;
        if (CMP || BASE_CODE == 5'd31) begin
          if (!CMP) CAL_FAIL <= 1'b1;
          state       <= GAIN_SEARCH;
          start_count <= START_CYCLES;
          GAIN_CODE   <= '0;
          LOOP_EN     <= 1'b1;
          CAL_LEVEL   <= 1'b1;
        end else begin
          BASE_CODE <= BASE_CODE + 1'b1;
        end

      end else begin
        phase <= '0;
        if (CMP || GAIN_CODE == 5'd31) begin
          if (!CMP) CAL_FAIL <= 1'b1;
          state        <= COMMIT;
          commit_count <= COMMIT_CYCLES - 1'b1;
        end else begin
          GAIN_CODE <= GAIN_CODE + 1'b1;
        end
      end
    end
  end

endmodule

`timescale 1ns/1ps

module bx_column_rnm #(
  // the defaults left open by the port list are the model bench's figures at tt
  parameter real STEP_V = 28.0e-3,        // step at gain_error 0 (Cu/Cf x VREF measured in the block run)
  parameter real GAIN_ERROR = 0.0,        // fraction
  parameter real TAU_NS = 29.5,           // compute settling time constant
  parameter real SLEW_V_PER_NS = 6.35e-3,
  parameter real VOS_MID_V = -1.41e-3,    // OUT - VBASE at count 0, code 16, outside trim mode
  parameter real LSB_V = 3.227e-3,        // DAC step at OUT
  parameter real HALF_UNIT = -0.5,        // the half unit in trim mode, in LSB (it goes to B: negative)
  parameter real VCMP_OS_V = 0.0,         // comparator input offset
  parameter real T_WAKE_NS = 545.0,
  parameter real T_RST_NS = 12.0,         // RST closes after CLK rises
  parameter real T_CLKD_NS = 11.9,        // CLKD rises after CLK rises
  parameter real T_OPEN_NS = 3.2,         // RST opens and CLKD falls after CLK falls
  parameter real T_EVAL_NS = 5.3,         // EVAL rises after RST opens
  parameter real T_TICK_NS = 1.0          // refresh of OUT between events
) (
  input  real        VDD, VSS, IREF, VREF, VBASE,
  input  logic       CLK, PD, TRIM_MODE,
  input  logic [15:0] ACT, WL,
  input  logic       BL, BLB,
  input  logic [4:0] TRIM,
  output real        OUT,
  output logic [4:0] TRIM_CODE,
  output logic       TRIM_DONE,
  output logic       OUT_VALID          // low for samples before t_wake after PD falls, and in power-down
);

  localparam real VREF_NOMINAL = 0.5;

  // a die's offsets, set at run time by a testbench (dut.vos_mid = ...)
  real vos_mid = VOS_MID_V;
  real vcmp_os = VCMP_OS_V;

  // weights, kept in power-down
  logic [15:0] weight;

  always_latch
    for (int row = 0; row < 16; row++)
      if (WL[row] && BL != BLB) weight[row] = BL;

  // phases
  logic clk_late, rst_late, eval_late;
  logic clkd, rst, eval;

  always @(posedge CLK) begin
    clk_late <= #(T_CLKD_NS) 1'b1;
    rst_late <= #(T_RST_NS) 1'b1;
    eval_late <= #(T_RST_NS) 1'b0;
  end

  always @(negedge CLK) begin
    clk_late <= #(T_OPEN_NS) 1'b0;
    rst_late <= #(T_OPEN_NS) 1'b0;
    eval_late <= #(T_OPEN_NS + T_EVAL_NS) 1'b1;
  end

  // CLKD stays high through power-down, so releasing PD brings no CLKD edge
  assign clkd = PD | clk_late;
  assign rst = PD | rst_late;
  assign eval = eval_late & ~rst & ~TRIM_MODE;

  // trim logic
  logic rst_n, cmp;
  logic [4:0] dac_code;

  bx_reset_sync sync (
    .clkd  (clkd),
    .pd    (PD),
    .rst_n (rst_n)
  );

  bx_ctrl ctrl (
    .clkd      (clkd),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .trim_mode (TRIM_MODE),
    .trim      (TRIM),
    .dac_code  (dac_code),
    .trim_code (TRIM_CODE),
    .trim_done (TRIM_DONE)
  );

  // comparator
  always @(posedge CLK)
    cmp <= TRIM_MODE && level($realtime) - VBASE > vcmp_os;

  // read-out
  function automatic real offset(input logic [4:0] code, input logic trimming);
    real half = trimming ? HALF_UNIT : 0.0;
    return vos_mid + (real'(int'(code)) - 16.0 + half) * LSB_V;
  endfunction

  // Icarus 13 miscounts $countones of an expression, so the rows are counted in a loop
  function automatic int active_rows(input logic [15:0] rows);
    int total = 0;
    for (int row = 0; row < 16; row++) total += int'(rows[row]);
    return total;
  endfunction

  // OUT slews while it is more than SLEW_V_PER_NS x TAU_NS from its target, then settles
  // exponentially; each change of the target starts a new segment from the level reached
  real start_time, start_level, target, released;

  function automatic real level(input real now);
    real error = target - start_level;
    real sign = error < 0.0 ? -1.0 : 1.0;
    real knee = SLEW_V_PER_NS * TAU_NS;
    real slewing = sign * error > knee ? (sign * error - knee) / SLEW_V_PER_NS : 0.0;
    real elapsed = now - start_time;
    if (elapsed < slewing) return start_level + sign * SLEW_V_PER_NS * elapsed;
    return target - (slewing > 0.0 ? sign * knee : error) * $exp(-(elapsed - slewing) / TAU_NS);
  endfunction

  // inputs read both here and at the clock edge trip a synthesis lint that does not apply to a model
  /* verilator lint_off SYNCASYNCNET */
  function automatic real goal();
    real step = STEP_V * (1.0 + GAIN_ERROR) * VREF / VREF_NOMINAL;
    int count = eval ? active_rows(weight & ACT) : 0;
    return PD ? VBASE : VBASE + offset(dac_code, TRIM_MODE) + count * step;
  endfunction

  initial begin
    clk_late = 1'b0;
    rst_late = 1'b0;
    eval_late = 1'b0;
    released = 0.0;
    start_time = 0.0;
    start_level = 0.0;
    target = 0.0;
    OUT = 0.0;
    OUT_VALID = 1'b0;
  end

  // the power-down clamp takes OUT to VBASE at once
  always @(eval, ACT, weight, dac_code, TRIM_MODE, PD, VBASE, VREF, vos_mid) begin
    start_level = PD ? VBASE : level($realtime);
    start_time = $realtime;
    target = goal();
    OUT = level($realtime);
  end
  /* verilator lint_on SYNCASYNCNET */

  always @(negedge PD) released <= $realtime;

  // OUT is exact at every event and clock edge; the tick only refreshes it between them
  always @(CLK) OUT = level($realtime);

  always #(T_TICK_NS) begin
    OUT = level($realtime);
    // below 0.8 V or without half its reference current the column is far outside its range
    OUT_VALID = !PD && VDD - VSS > 0.8 && IREF > 0.5e-6 && $realtime - released >= T_WAKE_NS;
  end

endmodule

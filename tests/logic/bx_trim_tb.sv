`timescale 1ns/1ps

module bx_trim_lane #(
  parameter real LSB = 3.23e-3
);

  localparam real HALF_UNIT = -0.5;
  localparam real VBASE_V = 0.25;
  localparam real BOUNDARY_MARGIN = 0.02;
  localparam real LEVEL_TOLERANCE = 10.0e-6;

  real vdd = 1.0;
  real vss = 0.0;
  real iref = 1.0e-6;
  real vref = 0.5;
  real vbase = VBASE_V;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic trim_mode = 1'b0;
  logic [15:0] act = '0;
  logic [15:0] wl = '0;
  logic bl = 1'b0;
  logic blb = 1'b1;
  logic [4:0] trim = 5'd16;

  real out;
  logic [4:0] trim_code;
  logic trim_done;
  logic out_valid;

  int failures = 0;
  int cases = 0;
  logic done = 1'b0;

  bx_column_rnm #(
    .LSB_V     (LSB),
    .HALF_UNIT (HALF_UNIT)
  ) dut (
    .VDD       (vdd),
    .VSS       (vss),
    .IREF      (iref),
    .VREF      (vref),
    .VBASE     (vbase),
    .CLK       (clk),
    .PD        (pd),
    .TRIM_MODE (trim_mode),
    .ACT       (act),
    .WL        (wl),
    .BL        (bl),
    .BLB       (blb),
    .TRIM      (trim),
    .OUT       (out),
    .TRIM_CODE (trim_code),
    .TRIM_DONE (trim_done),
    .OUT_VALID (out_valid)
  );

  always #200 clk = ~clk;

  // The search keeps a bit while OUT in trim mode, (code - 16 + h) LSB above the offset, is not above
  // the comparator's threshold. That is the nearest code, clamped to the DAC's range.
  function automatic int expected_code(input real offset, input real threshold);
    real ideal;
    int code;
    ideal = 16.0 - HALF_UNIT + (threshold - offset) / LSB;
    code = $rtoi($floor(ideal));
    if (ideal < 0.0) code = 0;
    if (code > 31) code = 31;
    return code;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL lsb %.2f mV, %s", LSB * 1.0e3, what);
  endtask

  // pins change inside their window, 40 to 180 ns after a CLK rise
  task automatic after_rise(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  task automatic wait_done(input string label, input int cycles, output logic seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < cycles && !seen; cycle++) begin
      @(posedge clk);
      #20;
      seen = trim_done;
    end
    if (!seen) fail($sformatf("%s: TRIM_DONE did not rise within %0d cycles", label, cycles));
  endtask

  task automatic check_code(input string label, input real offset, input real threshold);
    int expected;
    expected = expected_code(offset, threshold);
    cases++;
    if (trim_code !== expected[4:0])
      fail($sformatf("%s: offset %.4f mV, threshold %.3f mV, code %0d, expected %0d",
                     label, offset * 1.0e3, threshold * 1.0e3, trim_code, expected));
  endtask

  // fused code on TRIM a cycle ahead of leaving trim mode, then the count-0 level outside trim mode
  task automatic hand_off(input string label, input real offset);
    real level;
    real expected;
    #40;
    act = '0;
    trim = trim_code;
    after_rise(60);
    trim_mode = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #199;
    level = out - vbase;
    expected = offset + (real'(int'(trim_code)) - 16.0) * LSB;
    if (level - expected > LEVEL_TOLERANCE || expected - level > LEVEL_TOLERANCE)
      fail($sformatf("%s: count-0 level %.4f mV at code %0d, expected %.4f mV",
                     label, level * 1.0e3, trim_code, expected * 1.0e3));
    #1;
  endtask

  // activations and TRIM pins that a search must ignore
  logic [15:0] search_act = '0;
  logic [4:0] search_trim = 5'd16;

  task automatic search(input string label, input real offset, input real threshold);
    logic seen;
    dut.vos_mid = offset;
    dut.vcmp_os = threshold;
    after_rise(60);
    trim_mode = 1'b1;
    act = search_act;
    @(posedge clk);
    #20;
    if (trim_done !== 1'b0) fail($sformatf("%s: TRIM_DONE not cleared at the start", label));
    #40;
    trim = search_trim;
    wait_done(label, 8, seen);
    check_code(label, offset, threshold);
    hand_off(label, offset);
  endtask

  task automatic write_weights(input logic [15:0] weights);
    for (int row = 0; row < 16; row++) begin
      bl = weights[row];
      blb = ~weights[row];
      #10;
      wl[row] = 1'b1;
      #20;
      wl[row] = 1'b0;
      #10;
    end
  endtask

  // the search under way when PD is raised starts again from the top once PD falls
  task automatic search_through_pd(input string label, input real offset, input real threshold,
                                   input int compares);
    logic seen;
    dut.vos_mid = offset;
    dut.vcmp_os = threshold;
    after_rise(60);
    trim_mode = 1'b1;
    repeat (compares + 1) @(posedge clk);
    #100;
    pd = 1'b1;
    #10;
    if (trim_done !== 1'b0 || trim_code !== 5'd0)
      fail($sformatf("%s: PD did not clear the search", label));
    repeat (2) @(posedge clk);
    #150;
    pd = 1'b0;
    wait_done(label, 12, seen);
    check_code(label, offset, threshold);
    hand_off(label, offset);
  endtask

  real boundary;
  real delta;

  initial begin
    delta = BOUNDARY_MARGIN * LSB;

    // power-on PD pulse
    after_rise(100);
    after_rise(100);
    pd = 1'b0;
    repeat (3) @(posedge clk);
    write_weights('1);

    // offsets across the DAC's range and beyond, both signs
    for (int step = -14; step <= 14; step++)
      search($sformatf("sweep %0d", step), step * 5.0e-3, 0.0);

    // just inside either side of every code boundary
    for (int code = 1; code <= 31; code++) begin
      boundary = -(code - 16 + HALF_UNIT) * LSB;
      search($sformatf("above boundary %0d", code), boundary + delta, 0.0);
      search($sformatf("below boundary %0d", code), boundary - delta, 0.0);
    end

    // boundaries about mid code with a comparator threshold of either sign
    for (int code = 15; code <= 17; code++)
      for (int sign = -1; sign <= 1; sign += 2) begin
        boundary = sign * 1.0e-3 - (code - 16 + HALF_UNIT) * LSB;
        search($sformatf("above boundary %0d, threshold %0d mV", code, sign), boundary + delta,
               sign * 1.0e-3);
        search($sformatf("below boundary %0d, threshold %0d mV", code, sign), boundary - delta,
               sign * 1.0e-3);
      end

    // Typical corner on transistors: code 17 with +2.03 mV at count 0 outside trim mode, so the
    // last compare saw about +0.4 mV. Code 17 needs a threshold above that input, 16 one below.
    search("tt case, threshold 0", 2.03e-3 - LSB, 0.0);
    search("tt case, threshold 0.6 mV", 2.03e-3 - LSB, 0.6e-3);

    // PD raised inside a search, after one and after four compares
    search_through_pd("pd after 1 compare", 12.0e-3, 0.0, 1);
    search_through_pd("pd after 4 compares", -20.0e-3, 0.0, 4);

    // every activation high and the TRIM pins moving while the search runs
    search_act = '1;
    search_trim = 5'd3;
    search("activations and trim pins", 7.0e-3, 0.0);
    boundary = -(21 - 16 + HALF_UNIT) * LSB;
    search("activations and trim pins, below boundary 21", boundary - delta, 0.0);
    search_trim = 5'd29;
    search("activations and trim pins, above boundary 21", boundary + delta, 0.0);
    search_act = '0;
    search_trim = 5'd16;

    // trim entered twice, on different offsets and then on the same one
    search("first entry", 9.0e-3, 0.0);
    search("second entry", -31.0e-3, 0.0);
    search("third entry, same offset", -31.0e-3, 0.0);

    done = 1'b1;
  end

endmodule

module bx_trim_tb;

  bx_trim_lane #(.LSB(3.23e-3)) typical ();
  bx_trim_lane #(.LSB(2.9e-3)) low ();
  bx_trim_lane #(.LSB(3.5e-3)) high ();

  initial begin
    wait (typical.done && low.done && high.done);
    $display("cases = %0d", typical.cases + low.cases + high.cases);
    $display("failures = %0d", typical.failures + low.failures + high.failures);
    $display("trim bench end");
    $finish;
  end

  initial begin
    #5ms;
    $display("trim bench timed out");
    $finish;
  end

endmodule

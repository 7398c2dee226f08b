`timescale 1ns/1ps

module bx_reset_tb;

  logic clock = 1'b0;
  logic held = 1'b0;
  logic clkd;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic trim_mode = 1'b0;
  logic [4:0] trim = 5'd16;
  logic rst_n;
  logic [4:0] dac_code;
  logic [4:0] trim_code;
  logic trim_done;

  int unknown_outputs = 0;
  int checks = 0;
  logic armed = 1'b0;

  bx_reset_sync sync (
    .clkd  (clkd),
    .pd    (pd),
    .rst_n (rst_n)
  );

  bx_ctrl ctrl (
    .clkd      (clkd),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .trim_mode (trim_mode),
    .trim      (trim),
    .dac_code  (dac_code),
    .trim_code (trim_code),
    .trim_done (trim_done)
  );

  // CLKD rises 13 ns after each CLK rise and falls with the RST opening; bx_phase holds it high
  // through power-down, which the free-running passes leave out
  initial begin
    #13;
    forever begin
      clock = 1'b1;
      #200;
      clock = 1'b0;
      #200;
    end
  end

  assign clkd = clock | (pd & held);

  // the comparator toggles so that a search walks through its states
  always @(posedge clkd) cmp <= #5 ~cmp;

  task automatic check(input string label);
    checks++;
    // Icarus 13 misreads $isunknown of a concatenation, so each output is tested alone
    if ($isunknown(dac_code) || $isunknown(trim_code) || $isunknown(trim_done)) begin
      unknown_outputs++;
      $display("UNKNOWN %s at %.3f ns: dac_code %b, trim_code %b, trim_done %b", label, $realtime,
               dac_code, trim_code, trim_done);
    end
  endtask

  // every change of an output once reset has been applied
  always @(dac_code, trim_code, trim_done)
    if (armed) check("on change");

  // PD falls offset ns ahead of a CLKD rise
  task automatic release_pd(input string label, input real offset);
    @(posedge clock);
    #100;
    pd = 1'b1;
    #1;
    check({label, ", in reset"});
    repeat (2) @(posedge clock);
    #(400.0 - offset);
    pd = 1'b0;
    #0.001;
    check({label, ", at release"});
    for (int edge_count = 0; edge_count < 4; edge_count++) begin
      @(posedge clkd);
      #1;
      check({label, ", after release"});
    end
  endtask

  // on a CLKD rise and beside it, inside the high phase (the window of PD), and about the fall
  real offsets[] = '{0.0, 0.1, -0.1, 5.0, -5.0, 300.0, 200.0, 200.1, 199.9};

  initial begin
    // power-on: every flop starts unknown until the first PD pulse
    #113;
    pd = 1'b1;
    #1;
    armed = 1'b1;
    check("power-on pulse");
    #300;
    pd = 1'b0;
    repeat (3) @(posedge clkd);
    #1;
    check("after power-on");

    foreach (offsets[index])
      for (int mode = 0; mode <= 1; mode++) begin
        trim_mode = mode[0];
        held = 1'b0;
        release_pd($sformatf("trim mode %0d, free CLKD, %.1f ns before a rise", mode, offsets[index]),
                   offsets[index]);
        held = 1'b1;
        release_pd($sformatf("trim mode %0d, CLKD held, %.1f ns before a rise", mode, offsets[index]),
                   offsets[index]);
      end

    // a search left to finish, then trim mode left
    repeat (8) @(posedge clkd);
    #1;
    check("after a search");
    trim_mode = 1'b0;
    #1;
    check("after trim mode");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test end");
    $finish;
  end

endmodule

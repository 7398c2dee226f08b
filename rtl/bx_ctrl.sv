module bx_ctrl (
  input  logic       clkd,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       trim_mode,
  input  logic [4:0] trim,
  output logic [4:0] dac_code,
  output logic [4:0] trim_code,
  output logic       trim_done
);

  logic [4:0] search;
  logic [4:0] trial;
  logic [4:0] search_next;
  logic       spent;

  // drop the bit under trial when the output is too high, then try the next one
  assign search_next = (cmp ? search & ~trial : search) | (trial >> 1);

  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n) begin
      search    <= '0;
      trial     <= '0;
      spent     <= 1'b0;
      trim_code <= '0;
      trim_done <= 1'b0;
    end else if (!trim_mode) begin
      trial <= '0;
      spent <= 1'b0;
    end else if (!spent) begin
      search    <= 5'b10000;
      trial     <= 5'b10000;
      spent     <= 1'b1;
      trim_done <= 1'b0;
    end else if (trial != '0) begin
      search <= search_next;
      trial  <= trial >> 1;
      if (trial[0]) begin
        trim_code <= search_next;
        trim_done <= 1'b1;
      end
    end
  end

  // the dac code must not wait for reset, so the select stays combinational
  assign dac_code = trim_mode ? search : trim;

endmodule

module bx_reset_sync (
  input  logic clkd,
  input  logic pd,
  output logic rst_n
);

  logic stage;

  always_ff @(posedge clkd or posedge pd) begin
    if (pd) begin
      stage <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_n <= stage;
    end
  end

endmodule

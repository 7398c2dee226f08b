// d_cosim pins run msb first: [clkd rst_n cmp trim_mode trim4..0] in, [dac4..0 code4..0 done] out
module bx_ctrl_cosim (
  input  logic [8:0]  pins_in,
  output logic [10:0] pins_out
);

  bx_ctrl core (
    .clkd      (pins_in[8]),
    .rst_n     (pins_in[7]),
    .cmp       (pins_in[6]),
    .trim_mode (pins_in[5]),
    .trim      (pins_in[4:0]),
    .dac_code  (pins_out[10:6]),
    .trim_code (pins_out[5:1]),
    .trim_done (pins_out[0])
  );

endmodule

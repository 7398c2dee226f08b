betwixt-sum model column: counts 0 to 16 at a fixed code, no search
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
* a lighter filter on the bench reference, which settles within 300 ns of power-on, so PD can fall in the first cycle
.param bench_cbias=8u

Vdd VDD 0 PWL(0 0 {bench_ramp} {vdd})
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4
.model stimulus d_source(input_file="model_column.vec")

.tran 1n 8u
.save v(out) v(vbase) v(vdd) v(pd)
.control
run

* a stimulus left unstarted never releases PD, and the bench then fails for want of this figure
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran pd_release when v(pd)=$&half fall=1 td=0.1u

let sample = 3
while sample <= 22
  let at = sample * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  echo "sample $&sample out $&out_sample base $&base_sample"
  let sample = sample + 1
end
.endc
.end

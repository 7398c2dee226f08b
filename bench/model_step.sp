betwixt-sum model step: counts 0 and 16 at code 16 through sixteen weight cells
.include common/drivers.sp
.include model_blocks.sp

* every row written to 1 in power-down, PD released 60 ns after the third clock rise
Vpd pd_a 0 PWL(0 0 {bench_ramp} {vdd} 860n {vdd} 861n 0)
Vmode mode_a 0 0
Vd4 d4_a 0 PWL(0 0 {bench_ramp} {vdd})
Vd3 d3_a 0 0
Vd2 d2_a 0 0
Vd1 d1_a 0 0
Vd0 d0_a 0 0
Vbl bl_a 0 PWL(0 0 {bench_ramp} {vdd})
Vblb blb_a 0 0
Vwl wl_a 0 PWL(0 0 40n 0 41n {vdd} 100n {vdd} 101n 0)

* counts 0, 16, 0, 16 in the compute phases sampled at clock rises 5 to 8
Vlow low_a 0 PWL(0 0 2060n 0 2061n {vdd} 2460n {vdd} 2461n 0 2860n 0 2861n {vdd})
Vhigh high_a 0 PWL(0 0 2060n 0 2061n {vdd} 2460n {vdd} 2461n 0 2860n 0 2861n {vdd})

.tran 1n 3.21u
.save v(out) v(vbase) v(vdd) v(clk) v(rst) v(eval) v(clkd)
.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2

let sample = 5
while sample <= 8
  let at = sample * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  echo "sample $&sample out $&out_sample base $&base_sample"
  let sample = sample + 1
end

* phase edges around the clock rise at 2.4 us and its fall at 2.6 us
meas tran rst_close trig v(clk) val=$&half rise=1 td=2390n targ v(rst) val=$&half rise=1 td=2390n
meas tran clkd_rise trig v(clk) val=$&half rise=1 td=2390n targ v(clkd) val=$&half rise=1 td=2390n
meas tran rst_open trig v(clk) val=$&half fall=1 td=2590n targ v(rst) val=$&half fall=1 td=2590n
meas tran eval_rise trig v(rst) val=$&half fall=1 td=2590n targ v(eval) val=$&half rise=1 td=2590n
let phase_rst_ns = rst_close / 1n
let phase_clkd_ns = clkd_rise / 1n
let phase_open_ns = rst_open / 1n
let phase_eval_ns = eval_rise / 1n
echo "phase rst_ns = $&phase_rst_ns"
echo "phase clkd_ns = $&phase_clkd_ns"
echo "phase open_ns = $&phase_open_ns"
echo "phase eval_ns = $&phase_eval_ns"

wrdata model_step_out.txt v(out) v(vbase)
.endc
.end

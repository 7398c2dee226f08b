betwixt-sum column: write, read back, power down and wake, trim, popcount
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0

Vdd VDD 0 {vdd}
.model stimulus d_source(input_file="$ROOT/bench/stimulus/column.vec")

.tran 1n 14.82u

.control
save v(vdd) v(out) v(vbase) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(tdone)
run
let vdd_level = v(vdd)[0]
compose samples values 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 31 32 33 34 35 36 37
compose expected values 1 0 1 0 0 1 1 1 0 1 0 0 1 1 0 1 0 9 0 5 4 3 9
setplot tran1
let errors = 0
let index = 0
while index < length(samples)
  let at = samples[index] * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  let decoded = floor((out_sample - base_sample) / 28m + 0.5)
  let step_error = (out_sample - base_sample) / 28m - expected[index]
  if decoded ne expected[index]
    let errors = errors + 1
  end
  let sample_index = samples[index]
  let sample_count = expected[index]
  echo "sample $&sample_index expected $&sample_count decoded $&decoded error_step $&step_error"
  let index = index + 1
end
meas tran done_level find v(tdone) at=14.8u
if done_level < 0.5 * vdd_level
  let errors = errors + 1
end
let code = 0
foreach bit 4 3 2 1 0
  meas tran code_bit find v(tc$bit) at=14.8u
  let code = code * 2 + (code_bit > 0.5 * vdd_level)
end
echo "trim_code $&code"
print errors
.endc
.end

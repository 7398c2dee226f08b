betwixt-sum column: write, read back, trim twice around a power-down, popcount
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
* a lighter filter on the bench reference, which settles within 300 ns of power-on, so PD can fall in the first cycle
.param bench_cbias=8u
.param vdd=1.0

Vdd VDD 0 PWL(0 0 {bench_ramp} {vdd})
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4
.model stimulus d_source(input_file="$ROOT/bench/stimulus/column.vec")

.tran 1n 18.80u

.control
save v(vdd) v(out) v(vbase) v(tdone) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(xmacro.d4) v(xmacro.d3) v(xmacro.d2) v(xmacro.d1) v(xmacro.d0)
run
* half the supply at its final level: the supply rises from 0 at the start
let half = v(vdd)[length(v(vdd)) - 1] / 2
compose samples values 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 32 40 41 42 43 44 45 46
compose expected values 0 1 0 1 0 0 1 1 1 0 1 0 0 1 1 0 1 0 0 9 0 5 4 3 9
setplot tran1
let errors = 0

* read-back decoded against the count-0 sample of the same wake, later samples against VBASE
let at = samples[0] * 400n - 3n
meas tran reference find v(out) at=$&at
let index = 0
while index < length(samples)
  let at = samples[index] * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  let level = base_sample
  if samples[index] < 20
    let level = reference
  end
  if index eq 0
    let untrimmed_mv = abs(out_sample - base_sample) * 1e3
  end
  if samples[index] eq 32
    let residual_first = out_sample - base_sample
  end
  if samples[index] eq 40
    let residual_second = out_sample - base_sample
  end
  let decoded = floor((out_sample - level) / 28m + 0.5)
  let step_error = (out_sample - level) / 28m - expected[index]
  if decoded ne expected[index]
    let errors = errors + 1
  end
  let sample_index = samples[index]
  let sample_count = expected[index]
  echo "sample $&sample_index expected $&sample_count decoded $&decoded error_step $&step_error"
  let index = index + 1
end

* each search judged by the count-0 residual of its own code once handed over (samples 32 and 40):
* half the DAC's largest step (the dac_lsb limit, 3.5 mV) plus the comparator's allowance (the
* comparator_offset limit, 2 mV)
let residual_limit = 3.75m
let residual_first_mv = residual_first * 1e3
let residual_second_mv = residual_second * 1e3
if abs(residual_first) gt residual_limit
  let errors = errors + 1
end
if abs(residual_second) gt residual_limit
  let errors = errors + 1
end

* activations must not reach SUM in trim mode: the two searches see the same input at every
* compare while they try the same code. A decision between equal inputs is a tie and is not
* judged here; the code comparison below shows it.
let input_limit = 50u
let search_input_uv = 0
compose first_compares values 26 27 28 29 30
compose second_compares values 34 35 36 37 38
let index = 0
while index < 5
  let at_first = first_compares[index] * 400n - 3n
  let at_second = second_compares[index] * 400n - 3n
  let trial_first = 0
  let trial_second = 0
  foreach bit 4 3 2 1 0
    meas tran bit_first find v(xmacro.d$bit) at=$&at_first
    meas tran bit_second find v(xmacro.d$bit) at=$&at_second
    let trial_first = trial_first * 2 + (bit_first gt half)
    let trial_second = trial_second * 2 + (bit_second gt half)
  end
  if trial_first ne trial_second
    break
  end
  meas tran out_first find v(out) at=$&at_first
  meas tran base_first find v(vbase) at=$&at_first
  meas tran out_second find v(out) at=$&at_second
  meas tran base_second find v(vbase) at=$&at_second
  let input_first = out_first - base_first
  let input_second = out_second - base_second
  let difference = abs(input_first - input_second) * 1e6
  if difference gt search_input_uv
    let search_input_uv = difference
  end
  let compare = index + 1
  echo "compare $&compare code $&trial_first input first $&input_first second $&input_second"
  let index = index + 1
end
if search_input_uv gt input_limit * 1e6
  let errors = errors + 1
end

* search codes: the first with every activation high, cut by a power-down and restarted, the
* second with every activation low; TRIM_DONE low after the wake; the DAC on TRIM_CODE
meas tran done_after_wake find v(tdone) at=9.9u
if done_after_wake gt half
  let errors = errors + 1
end
foreach name first second final dac
  let code_$name = 0
end
foreach bit 4 3 2 1 0
  meas tran bit_first find v(tc$bit) at=12.5u
  meas tran bit_second find v(tc$bit) at=16.1u
  meas tran bit_final find v(tc$bit) at=18.78u
  meas tran bit_dac find v(xmacro.d$bit) at=18.78u
  foreach name first second final dac
    let code_$name = code_$name * 2 + (bit_$name gt half)
  end
end
meas tran done_first find v(tdone) at=12.5u
meas tran done_final find v(tdone) at=18.78u
if done_first lt half
  let errors = errors + 1
end
if done_final lt half
  let errors = errors + 1
end
if code_dac ne code_final
  let errors = errors + 1
end
let code_mismatch = code_first ne code_second
echo "trim_code first $&code_first second $&code_second fused $&code_final dac $&code_dac"
print untrimmed_mv
print residual_first_mv
print residual_second_mv
print search_input_uv
print code_mismatch
print errors
.endc
.end

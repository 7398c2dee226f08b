betwixt-sum column: write, read back, trim twice around a power-down, popcount
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0

Vdd VDD 0 PWL(0 0 {bench_ramp} {vdd})
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4
.model stimulus d_source(input_file="$ROOT/bench/stimulus/column.vec")

.tran 1n 21.60u

.control
save v(vdd) v(out) v(vbase) v(tdone) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(xmacro.d4) v(xmacro.d3) v(xmacro.d2) v(xmacro.d1) v(xmacro.d0)
run
* half the supply at its final level: the supply rises from 0 at the start
let half = v(vdd)[length(v(vdd)) - 1] / 2
compose samples values 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 47 48 49 50 51 52 53
compose expected values 0 1 0 1 0 0 1 1 1 0 1 0 0 1 1 0 1 0 9 0 5 4 3 9
setplot tran1
let errors = 0

* read-back decoded against the count-0 sample of the same wake, popcounts against VBASE
let at = samples[0] * 400n - 3n
meas tran reference find v(out) at=$&at
let index = 0
while index < length(samples)
  let at = samples[index] * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  let level = base_sample
  if samples[index] < 40
    let level = reference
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

* search codes: the first run with every activation high, cut by a power-down and restarted,
* the second with every activation low; TRIM_DONE low after the wake; the DAC on TRIM_CODE
meas tran done_after_wake find v(tdone) at=11.9u
if done_after_wake gt half
  let errors = errors + 1
end
foreach name first second final dac
  let code_$name = 0
end
foreach bit 4 3 2 1 0
  meas tran bit_first find v(tc$bit) at=14.5u
  meas tran bit_second find v(tc$bit) at=17.7u
  meas tran bit_final find v(tc$bit) at=21.58u
  meas tran bit_dac find v(xmacro.d$bit) at=21.58u
  foreach name first second final dac
    let code_$name = code_$name * 2 + (bit_$name gt half)
  end
end
meas tran done_first find v(tdone) at=14.5u
meas tran done_final find v(tdone) at=21.58u
if done_first lt half
  let errors = errors + 1
end
if done_final lt half
  let errors = errors + 1
end
if code_first ne code_second
  let errors = errors + 1
end
if code_dac ne code_final
  let errors = errors + 1
end
echo "trim_code first $&code_first second $&code_second fused $&code_final dac $&code_dac"
print errors
.endc
.end

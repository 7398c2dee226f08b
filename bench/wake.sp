betwixt-sum wake: count 8 applied, PD released 40 and 180 ns after a clock rise after a long power-down, at fused codes 16, 0 and 31
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0

Vdd VDD 0 PWL(0 0 {bench_ramp} {vdd})
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4
.model stimulus d_source(input_file="$ROOT/bench/stimulus/wake.vec")

.tran 1n 20.8u

.control
save v(vdd) v(out) v(pd) v(xmacro.xcolumn.sum) v(xmacro.xcolumn.rst)
run
* OUT and PD for the datasheet's plot
wrdata wake_out.txt v(out) v(pd)
* half the supply at its final level: the supply rises from 0 at the start
let half = v(vdd)[length(v(vdd)) - 1] / 2
let times = time
let level = v(out)
compose releases values 5 14 22 31 39 48
compose codes values 16 16 0 0 31 31
compose offsets values 40 180 40 180 40 180
compose sample_counts values 4 3 4 3 4 3
let wake_ns = 0
let wake_code0_ns = 0
let wake_code31_ns = 0
let sum_shortfall_mv = 0
let wake = 0
while wake < length(releases)
  let cycle = releases[wake]
  let samples = sample_counts[wake]
  let fall = wake + 1
  meas tran release when v(pd)=$&half fall=$&fall

* samples at the clock rises after release; the last of a code's first release is taken as
* settled, and its later release is judged against that level
  if samples eq 4
    let at = (cycle + 4) * 400n - 3n
    meas tran settled find v(out) at=$&at
  end

* first sample from which every later one is within 0.25 step; none in band leaves the first
* sample past the last, in the next power-down, which fails the row
  let first = cycle + samples + 1
  let sample = cycle + samples
  while sample > cycle
    let at = sample * 400n - 3n
    meas tran value find v(out) at=$&at
    if abs(value - settled) > 7m
      break
    end
    let first = sample
    let sample = sample - 1
  end

* the instant in that compute phase after which OUT stays in the band
  let phase_start = first * 400n - 200n
  let phase_end = first * 400n - 3n
  let entered = phase_start
  let point = 0
  while point < length(times)
    if times[point] > phase_end
      break
    end
    if times[point] >= phase_start
      if abs(level[point] - settled) > 7m
        let entered = times[point]
      end
    end
    let point = point + 1
  end
  let result = (entered - release) / 1n

* SUM where the first RST opening after an early release freezes it, against the last opening's
* level; a late release leaves too little time before that opening, so its first sample is not used
  meas tran opening when v(xmacro.xcolumn.rst)=$&half fall=1 td=$&release
  meas tran sum_first find v(xmacro.xcolumn.sum) at=$&opening
  if samples eq 4
    let last_start = (cycle + 3) * 400n
    meas tran last_opening when v(xmacro.xcolumn.rst)=$&half fall=1 td=$&last_start
    meas tran sum_settled find v(xmacro.xcolumn.sum) at=$&last_opening
  end
  let shortfall = abs(sum_first - sum_settled) * 1e3
  let code = codes[wake]
  let offset = offsets[wake]
  if offset eq 40 & shortfall > sum_shortfall_mv
    let sum_shortfall_mv = shortfall
  end

  if code eq 16 & result > wake_ns
    let wake_ns = result
  end
  if code eq 0 & result > wake_code0_ns
    let wake_code0_ns = result
  end
  if code eq 31 & result > wake_code31_ns
    let wake_code31_ns = result
  end
  if wake eq 0
    let wake_early_ns = result
  end
  if wake eq 1
    let wake_late_ns = result
  end
  echo "wake code $&code release $&offset ns: $&result ns, first sample $&first, settled $&settled, SUM short by $&shortfall mV"
  let wake = wake + 1
end
print wake_ns
print wake_code0_ns
print wake_code31_ns
print wake_early_ns
print wake_late_ns
print sum_shortfall_mv
.endc
.end

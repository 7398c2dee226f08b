betwixt-sum wake: count 8 applied, PD released 40 ns after a clock rise, at fused codes 16, 0 and 31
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

.tran 0.5n 10.4u

.control
save v(vdd) v(out) v(pd)
run
* half the supply at its final level: the supply rises from 0 at the start
let half = v(vdd)[length(v(vdd)) - 1] / 2
let times = time
let level = v(out)
compose releases values 4 12 20
let wake = 0
while wake < 3
  let cycle = releases[wake]
  let fall = wake + 1
  meas tran release when v(pd)=$&half fall=$&fall

* samples at the six clock rises after release, the last taken as settled
  let at = (cycle + 6) * 400n - 3n
  meas tran settled find v(out) at=$&at

* first sample from which every later one is within 0.25 step
  let first = cycle + 6
  let sample = cycle + 6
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
  if wake eq 0
    let wake_ns = result
  end
  if wake eq 1
    let wake_code0_ns = result
  end
  if wake eq 2
    let wake_code31_ns = result
  end
  echo "wake $&wake settled $&settled first sample $&first"
  let wake = wake + 1
end
print wake_ns
print wake_code0_ns
print wake_code31_ns
.endc
.end

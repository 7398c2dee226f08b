betwixt-sum wake: count 8 applied, PD released 40 ns after a clock rise
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0

Vdd VDD 0 {vdd}
.model stimulus d_source(input_file="$ROOT/bench/stimulus/wake.vec")

.tran 0.5n 3.999u

.control
save v(vdd) v(out) v(pd)
run
let half = v(vdd)[0] / 2
meas tran release when v(pd)=$&half fall=1

* samples at the clock rises after release, the last taken as settled
let samples = vector(6) + 5
let last = length(samples) - 1
let at = samples[last] * 400n - 3n
meas tran settled find v(out) at=$&at

* first sample from which every later one is within 0.25 step
let first = last
let index = last
while index >= 0
  let at = samples[index] * 400n - 3n
  meas tran sample find v(out) at=$&at
  if abs(sample - settled) > 7m
    break
  end
  let first = index
  let index = index - 1
end

* the instant in that compute phase after which OUT stays in the band
let phase_start = samples[first] * 400n - 200n
let phase_end = samples[first] * 400n - 3n
let times = time
let level = v(out)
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
let wake_ns = (entered - release) / 1n
let first_sample = samples[first]
echo "settled $&settled first sample $&first_sample"
print wake_ns
.endc
.end

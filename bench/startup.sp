betwixt-sum start-up: supply ramp with PD low, bench current on, clock held high
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0

* supply ramps in 1 us from 100 ns
Vdd VDD 0 PWL(0 0 100n 0 1.1u {vdd})

* clock held high, so the read-out sits in its reset phase
Vclk CLK_SOURCE 0 {vdd}
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4

.model stimulus d_source(input_file="$ROOT/bench/stimulus/startup.vec")

.tran 1n 2.1u
.control
save v(out) v(xmacro.xcolumn.vpb) v(vdd)
run

* last instant at which OUT is over 1 mV or VPB over 1% of the supply from its final value
let times = time
let out_level = v(out)
let bias_level = v(xmacro.xcolumn.vpb)
let final = length(times) - 1
let out_final = out_level[final]
let bias_final = bias_level[final]
let tolerance = 0.01 * v(vdd)[final]
let settled_at = 1.1u
let point = 0
while point < length(times)
  if times[point] > 1.1u
    if abs(out_level[point] - out_final) > 1m
      let settled_at = times[point]
    end
    if abs(bias_level[point] - bias_final) > tolerance
      let settled_at = times[point]
    end
  end
  let point = point + 1
end
let startup_ns = (settled_at - 1.1u) / 1n
echo "out_final $&out_final bias_final $&bias_final"
print startup_ns
.endc
.end

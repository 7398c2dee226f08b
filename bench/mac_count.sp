betwixt-sum mac, second run: counts 0 to 16 at the corner with the fused code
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
.model stimulus d_source(input_file="mac_count.vec")

.tran 1n 8.4u
.save v(out) v(vbase) v(vdd) v(pd) v(xmacro.xcolumn.sum) v(xmacro.xcolumn.xreadout.xota.t) v(xmacro.xcolumn.bsta) v(xmacro.xcolumn.xreadout.vg)
.control
run

* PD's release, after the supply ramp: a stimulus left undefined (ngspice's transient operating
* point can leave the digital sources unstarted) never releases it, and the bench then fails for want
* of this figure; half the supply is taken at its final level, as the supply rises from 0
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran pd_release when v(pd)=$&half fall=1 td=0.1u

* summing-node dip and forward bias of the pair's source-well junctions while counting
let tail = v(xmacro.xcolumn.xreadout.xota.t)
let forward = max(tail - v(xmacro.xcolumn.sum), tail - v(vbase))
meas tran sum_min min v(xmacro.xcolumn.sum) from=1.0u
let counting = time gt 1.0u
let fwd_peak_mv = 1000 * vecmax(forward * counting)
let sum_min_mv = 1000 * sum_min
print sum_min_mv
print fwd_peak_mv

* node voltages of the pair's SUM-side device, for the junction run
wrdata pair_nodes.txt v(xmacro.xcolumn.xreadout.xota.t) v(xmacro.xcolumn.sum) v(xmacro.xcolumn.bsta) v(xmacro.xcolumn.xreadout.vg)

let sample = 3
while sample <= 20
  let at = sample * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  echo "sample $&sample out $&out_sample base $&base_sample"
  let sample = sample + 1
end
.endc
.end

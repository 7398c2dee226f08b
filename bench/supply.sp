betwixt-sum supply current: alternating counts 16 and 0 for ten cycles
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
.model stimulus d_source(input_file="$ROOT/bench/stimulus/supply.vec")

.tran 1n 5.2u
.save i(vdd) v(pd)
* PD's release, after the supply ramp: a stimulus left undefined (ngspice's transient
* operating point can leave the digital sources unstarted) never releases it, and the figure is
* then void, not a low current
.meas tran pd_release when v(pd)='vdd/2' fall=1 td=0.1u
.meas tran idd_average avg i(vdd) from=1.2u to=5.2u
.meas tran idd_ua param='-idd_average * 1e6 + 0 * pd_release'
.end

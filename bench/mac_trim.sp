betwixt-sum mac, first run: one trim search at 25 C and 1.0 V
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
.model stimulus d_source(input_file="mac_trim.vec")

* the step is held to 0.5 ns because a 1 ns step across the RST opening after a CLK fall, which
* no breakpoint marks, can send Newton far past the rails until PSP returns NaN, and ngspice then
* retries every shorter step from that NaN (doc/failures.md)
.tran 1n 3.3u 0 0.5n
.save v(vdd) v(tdone) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
.meas tran level find v(vdd) at=3.29u
.meas tran done find v(tdone) at=3.29u
.meas tran code4 find v(tc4) at=3.29u
.meas tran code3 find v(tc3) at=3.29u
.meas tran code2 find v(tc2) at=3.29u
.meas tran code1 find v(tc1) at=3.29u
.meas tran code0 find v(tc0) at=3.29u
.end

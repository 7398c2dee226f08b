betwixt-sum zero count: offset at mid code, then trim, then count 0 with the fused code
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
.model stimulus d_source(input_file="$ROOT/bench/stimulus/zero.vec")

.tran 1n 4.4u
.save v(out) v(vbase) v(vdd) v(pd) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(xmacro.d4) v(xmacro.d3) v(xmacro.d2) v(xmacro.d1) v(xmacro.d0)
.meas tran out_pretrim find v(out) at=1.197u
.meas tran base_pretrim find v(vbase) at=1.197u
.meas tran out_trimmed find v(out) at=4.397u
.meas tran base_trimmed find v(vbase) at=4.397u
* PD's release, after the supply ramp: a stimulus left undefined (ngspice's transient
* operating point can leave the digital sources unstarted) never releases it and holds OUT at
* VBASE; the figures are then void
.meas tran pd_release when v(pd)='vdd/2' fall=1 td=0.1u
.meas tran offset_pretrim_mv param='(out_pretrim - base_pretrim) * 1e3 + 0 * pd_release'
.meas tran error_mv param='abs(out_trimmed - base_trimmed) * 1e3 + 0 * pd_release'

* the search result, and the code the DAC runs once the tester drives it back
.meas tran level find v(vdd) at=4.39u
.meas tran code4 find v(tc4) at=4.39u
.meas tran code3 find v(tc3) at=4.39u
.meas tran code2 find v(tc2) at=4.39u
.meas tran code1 find v(tc1) at=4.39u
.meas tran code0 find v(tc0) at=4.39u
.meas tran dac4 find v(xmacro.d4) at=4.39u
.meas tran dac3 find v(xmacro.d3) at=4.39u
.meas tran dac2 find v(xmacro.d2) at=4.39u
.meas tran dac1 find v(xmacro.d1) at=4.39u
.meas tran dac0 find v(xmacro.d0) at=4.39u
.meas tran trim_code param='(code4 > level/2 ? 16 : 0) + (code3 > level/2 ? 8 : 0) + (code2 > level/2 ? 4 : 0) + (code1 > level/2 ? 2 : 0) + (code0 > level/2 ? 1 : 0)'
.meas tran dac_code param='(dac4 > level/2 ? 16 : 0) + (dac3 > level/2 ? 8 : 0) + (dac2 > level/2 ? 4 : 0) + (dac1 > level/2 ? 2 : 0) + (dac0 > level/2 ? 1 : 0)'
.meas tran code_errors param='trim_code != dac_code'
.end

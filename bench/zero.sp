betwixt-sum zero count: offset at mid code, then trim, then count 0 with the fused code
.include ../cells/bx_column.spice
.include common/bx_ctrl_cosim.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0

Vdd VDD 0 {vdd}
.model stimulus d_source(input_file="$ROOT/bench/stimulus/zero.vec")

.tran 1n 5.6u
.save v(out) v(vbase) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
.meas tran out_pretrim find v(out) at=1.997u
.meas tran base_pretrim find v(vbase) at=1.997u
.meas tran out_trimmed find v(out) at=5.597u
.meas tran base_trimmed find v(vbase) at=5.597u
.meas tran offset_pretrim_mv param='(out_pretrim - base_pretrim) * 1e3'
.meas tran error_mv param='abs(out_trimmed - base_trimmed) * 1e3'
.meas tran code4 find v(tc4) at=5.597u
.meas tran code3 find v(tc3) at=5.597u
.meas tran code2 find v(tc2) at=5.597u
.meas tran code1 find v(tc1) at=5.597u
.meas tran code0 find v(tc0) at=5.597u
.meas tran trim_code param='(code4 > 0.5 ? 16 : 0) + (code3 > 0.5 ? 8 : 0) + (code2 > 0.5 ? 4 : 0) + (code1 > 0.5 ? 2 : 0) + (code0 > 0.5 ? 1 : 0)'
.end

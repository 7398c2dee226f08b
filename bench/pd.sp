betwixt-sum power-down current, trim logic as kit gates behind its header, then one wake
.include ../cells/bx_column.spice
.include common/bx_ctrl_gates.sp
.include common/bx_macro.sp
.include common/drivers.sp
.include common/column_bench.sp
.param vdd=1.0
* starts from the operating point in power-down, the leakage equilibrium whose current this bench
* measures; from a discharged column (the other column benches) the ff run stopped with "timestep
* too small" at its second wake
.param bench_powerup=0
Vdd VDD 0 {vdd}
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4
.model stimulus d_source(input_file="$ROOT/bench/stimulus/pd.vec")

.tran 1n 13.2u
.save i(vdd) v(vdd) v(tdone) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(xmacro.rstn) v(xmacro.vddc)

* power-down from 2.06 us to 12.06 us
.meas tran idd_first avg i(vdd) from=2.06u to=4.06u
.meas tran idd_last avg i(vdd) from=10.06u to=12.06u
.meas tran idd_na param='-idd_last * 1e9'
.meas tran idd_first_na param='-idd_first * 1e9'

* after release the logic stays in reset for two CLKD edges and comes up cleared
.meas tran level find v(vdd) at=1u
.meas tran supply_back find v(xmacro.vddc) at=12.6u
.meas tran reset_first find v(xmacro.rstn) at=12.6u
.meas tran reset_second find v(xmacro.rstn) at=13.0u
.meas tran done_after max v(tdone) from=12.3u to=13.2u
.meas tran code4_after max v(tc4) from=12.3u to=13.2u
.meas tran code3_after max v(tc3) from=12.3u to=13.2u
.meas tran code2_after max v(tc2) from=12.3u to=13.2u
.meas tran code1_after max v(tc1) from=12.3u to=13.2u
.meas tran code0_after max v(tc0) from=12.3u to=13.2u
.meas tran ctrl_wake_errors param='(supply_back < 0.9*level) + (reset_first > level/2) + (reset_second < level/2) + (done_after > level/2) + (max(max(code4_after, code3_after), max(code2_after, max(code1_after, code0_after))) > level/2)'
.end

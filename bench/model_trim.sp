betwixt-sum model offsets: wake at count 8, then count 0 at codes 16, 0 and 31 and at code 16 in trim mode
.include common/drivers.sp
.include model_blocks.sp

* rows 0 to 7 active and every row written to 1 in power-down; PD released 180 ns after the
* fifth clock rise, the end of its window; then code 16, 0, 31 and 16 in trim mode, two cycles each
Vpd pd_a 0 PWL(0 0 {bench_ramp} {vdd} 2180n {vdd} 2181n 0)
Vmode mode_a 0 PWL(0 0 6070n 0 6071n {vdd})
Vd4 d4_a 0 PWL(0 0 {bench_ramp} {vdd} 4460n {vdd} 4461n 0 5260n 0 5261n {vdd})
Vd3 d3_a 0 PWL(0 0 5260n 0 5261n {vdd} 6060n {vdd} 6061n 0)
Vd2 d2_a 0 PWL(0 0 5260n 0 5261n {vdd} 6060n {vdd} 6061n 0)
Vd1 d1_a 0 PWL(0 0 5260n 0 5261n {vdd} 6060n {vdd} 6061n 0)
Vd0 d0_a 0 PWL(0 0 5260n 0 5261n {vdd} 6060n {vdd} 6061n 0)
Vbl bl_a 0 PWL(0 0 {bench_ramp} {vdd})
Vblb blb_a 0 0
Vwl wl_a 0 PWL(0 0 40n 0 41n {vdd} 100n {vdd} 101n 0)
Vlow low_a 0 PWL(0 0 {bench_ramp} 0 20n {vdd} 3660n {vdd} 3661n 0)
Vhigh high_a 0 0

.tran 1n 6.81u
.save v(out) v(vbase) v(vdd) v(pd)
.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran pd_fall when v(pd)=$&half fall=1 td=1u
echo "release = $&pd_fall"

let sample = 6
while sample <= 17
  let at = sample * 400n - 3n
  meas tran out_sample find v(out) at=$&at
  meas tran base_sample find v(vbase) at=$&at
  echo "sample $&sample out $&out_sample base $&base_sample"
  let sample = sample + 1
end

wrdata model_trim_out.txt v(out) v(vbase)
.endc
.end

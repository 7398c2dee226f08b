bx_comparator in the column: decisions at +-2 mV and +-1 mV from the read-out, ready margin to CLKD, kickback
.include common/drivers.sp
.param vdd=1.0
.param step1=0 step2=0 step3=0 step4=0

Vdd VDD 0 {vdd}
Xrefs 0 IREF VREF VBASE bench_refs
XCbase VBASE 0 cap_cmim w=18.2u l=18.2u
XCvbase VBASE 0 cparasitic c=10f

* clock high from the start, rising at 400 ns and every 400 ns after
Vclk CLK_SOURCE 0 PULSE({vdd} 0 200n 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VDD 0 sg13g2_buf_4
Vpd PD_SOURCE 0 0
Xpd PD PD_SOURCE VDD 0 sg13g2_buf_2
Vtrim TRIM_SOURCE 0 PWL(0 0 40n 0 41n {vdd})
Xtrim TRIM_MODE TRIM_SOURCE VDD 0 sg13g2_buf_2

* read-out with a trim dac stand-in, fifteen units on VREF and one on a bench plate
Xro VDD 0 IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
XMDA BSTA VPB VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDB BSTB VPB VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCbsta BSTA 0 cparasitic c=20f
XCbstb BSTB 0 cparasitic c=20f
XCU1 SUM VREF cap_cmim w=4u l=4u
XCU2 SUM VREF cap_cmim w=4u l=4u
XCU3 SUM VREF cap_cmim w=4u l=4u
XCU4 SUM VREF cap_cmim w=4u l=4u
XCU5 SUM VREF cap_cmim w=4u l=4u
XCU6 SUM VREF cap_cmim w=4u l=4u
XCU7 SUM VREF cap_cmim w=4u l=4u
XCU8 SUM VREF cap_cmim w=4u l=4u
XCU9 SUM VREF cap_cmim w=4u l=4u
XCU10 SUM VREF cap_cmim w=4u l=4u
XCU11 SUM VREF cap_cmim w=4u l=4u
XCU12 SUM VREF cap_cmim w=4u l=4u
XCU13 SUM VREF cap_cmim w=4u l=4u
XCU14 SUM VREF cap_cmim w=4u l=4u
XCU15 SUM VREF cap_cmim w=4u l=4u
XCU16 SUM PLATE cap_cmim w=4u l=4u
XCsum SUM 0 cparasitic c=25f
XCrst RST 0 cparasitic c=5f
XCvpb VPB VDD cparasitic c=5f
Xadc OUT 0 bench_adc_load
XCout OUT 0 cparasitic c=10f

* the plate falls by stepN in compute phase N, so OUT ends that phase at VBASE plus the
* read-out's offset plus its gain times stepN, and a first short run finds offset and gain
Vplate PLATE_SOURCE 0 PWL(0 0.5 210n 0.5 220n {0.5-step1} 430n {0.5-step1} 440n 0.5
+ 610n 0.5 620n {0.5-step2} 830n {0.5-step2} 840n 0.5
+ 1010n 0.5 1020n {0.5-step3} 1230n {0.5-step3} 1240n 0.5
+ 1410n 0.5 1420n {0.5-step4} 1630n {0.5-step4} 1640n 0.5)
XRplate PLATE_SOURCE PLATE 0 rppd w=4u l=1.5u

* comparator and phase generator as in the column
Xcmp VDD 0 OUT VBASE VPB CMPEN STROBE CMP BUSY bx_comparator
Xphase VDD 0 CLK PD TRIM_MODE BUSY RST EVAL STROBE CLKD CMPEN bx_phase
XCeval EVAL 0 cparasitic c=30f
Xcmpload CMPL CMP VDD 0 sg13g2_buf_1
Xhigh HIGH VDD 0 sg13g2_tiehi
Xlow LOW VDD 0 sg13g2_tielo

* CLKD load: 21 flop clock inputs of the trim logic and the synchroniser, one a whole flop on CMP
Xclk1 CLKN1 CLKD VDD 0 sg13g2_inv_1
Xclk2 CLKN2 CLKD VDD 0 sg13g2_inv_1
Xclk3 CLKN3 CLKD VDD 0 sg13g2_inv_1
Xclk4 CLKN4 CLKD VDD 0 sg13g2_inv_1
Xclk5 CLKN5 CLKD VDD 0 sg13g2_inv_1
Xclk6 CLKN6 CLKD VDD 0 sg13g2_inv_1
Xclk7 CLKN7 CLKD VDD 0 sg13g2_inv_1
Xclk8 CLKN8 CLKD VDD 0 sg13g2_inv_1
Xclk9 CLKN9 CLKD VDD 0 sg13g2_inv_1
Xclk10 CLKN10 CLKD VDD 0 sg13g2_inv_1
Xclk11 CLKN11 CLKD VDD 0 sg13g2_inv_1
Xclk12 CLKN12 CLKD VDD 0 sg13g2_inv_1
Xclk13 CLKN13 CLKD VDD 0 sg13g2_inv_1
Xclk14 CLKN14 CLKD VDD 0 sg13g2_inv_1
Xclk15 CLKN15 CLKD VDD 0 sg13g2_inv_1
Xclk16 CLKN16 CLKD VDD 0 sg13g2_inv_1
Xclk17 CLKN17 CLKD VDD 0 sg13g2_inv_1
Xclk18 CLKN18 CLKD VDD 0 sg13g2_inv_1
Xclk19 CLKN19 CLKD VDD 0 sg13g2_inv_1
Xclk20 CLKN20 CLKD VDD 0 sg13g2_inv_1
Xsample SAMPLED CLKD CMP HIGH VDD 0 sg13g2_dfrbpq_1
XCclkd CLKD 0 cparasitic c=20f

.control
save v(vdd) v(out) v(vbase) v(cmp) v(clkd) v(strobe) v(busy) v(xphase.hold)
let target = vector(4)
let target[0] = 2e-3
let target[1] = -2e-3
let target[2] = 1e-3
let target[3] = -1e-3
let strobe_at = vector(4)
let strobe_at[0] = 400.5e-9
let strobe_at[1] = 800.5e-9
let strobe_at[2] = 1200.5e-9
let strobe_at[3] = 1600.5e-9

* offset of the read-out at the first strobe with the plate held, and its gain from a
* known plate step in the second compute phase
alterparam step2 = 36e-3
reset
tran 1n 800n
meas tran held_p find v(out) at=399.5n
meas tran held_n find v(vbase) at=399.5n
meas tran stepped_p find v(out) at=799.5n
meas tran stepped_n find v(vbase) at=799.5n
let offset = held_p - held_n
let gain = (stepped_p - stepped_n - offset) / 36e-3
let step = (target - offset) / gain
let step1 = step[0]
let step2 = step[1]
let step3 = step[2]
let step4 = step[3]
alterparam step1 = $&step1
alterparam step2 = $&step2
alterparam step3 = $&step3
alterparam step4 = $&step4
reset

* decisions, in steps of 0.1 ns because longer steps let the solver flip a held latch
tran 0.1n 1.7u
let half = v(vdd)[0] / 2
let wrong = 0
let input_error = 0
let margin = 1
let decide = 0
let guard = 1
let kick = 0
let k = 0
while k lt 4
  let at = strobe_at[k] - 1e-9
  let last = strobe_at[k] + 6e-9
  let rise = k + 1
  meas tran base_p find v(out) at=$&at
  meas tran base_n find v(vbase) at=$&at
  let input = base_p - base_n
  meas tran high_p max v(out) from=$&at to=$&last
  meas tran low_p min v(out) from=$&at to=$&last
  meas tran high_n max v(vbase) from=$&at to=$&last
  meas tran low_n min v(vbase) from=$&at to=$&last
  meas tran strobe_t when v(strobe)=$&half rise=$&rise
  meas tran ready_t when v(cmp)=$&half cross=$&rise
  meas tran clkd_t when v(clkd)=$&half rise=$&rise
  meas tran held find v(cmp) when v(clkd)=$&half rise=$&rise
  meas tran busy_t when v(busy)=$&half fall=$&rise
  meas tran hold_t when v(xphase.hold)=$&half fall=$&rise
  let error = abs(input - target[k])
  if error gt input_error
    let input_error = error
  end
  let wrong = wrong + abs((held gt half) - (target[k] gt 0))
  if clkd_t - ready_t lt margin
    let margin = clkd_t - ready_t
  end
  if hold_t - busy_t lt guard
    let guard = hold_t - busy_t
  end
  if ready_t - strobe_t gt decide
    let decide = ready_t - strobe_t
  end
  let kicks = vector(4)
  let kicks[0] = high_p - base_p
  let kicks[1] = base_p - low_p
  let kicks[2] = high_n - base_n
  let kicks[3] = base_n - low_n
  if vecmax(kicks) gt kick
    let kick = vecmax(kicks)
  end
  let k = k + 1
end
* an input that missed its target by more than 0.3 mV was not tested, so it counts as wrong
let wrong = wrong + (input_error gt 0.3e-3)
let ready_margin_ns = margin * 1e9
let decide_ns = decide * 1e9
let hold_ns = guard * 1e9
let kickback_mv = kick * 1e3
let input_error_mv = input_error * 1e3
echo "wrong = $&wrong"
echo "ready_margin_ns = $&ready_margin_ns"
echo "decide_ns = $&decide_ns"
echo "hold_ns = $&hold_ns"
echo "kickback_mv = $&kickback_mv"
echo "input_error_mv = $&input_error_mv"
.endc
.end

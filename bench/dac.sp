betwixt-sum trim dac staircase: all 32 codes through the read-out in compute phases, then mid code in trim mode

.include common/drivers.sp
.param vdd=1.0
.param period=400n

VDD VDD 0 {vdd}
Xrefs 0 IREF VREF VBASE bench_refs

* control inputs through kit buffers, reset phase first in every period
VPDIN PDIN 0 0
XBPD PD PDIN VDD 0 sg13g2_buf_1
VMODEIN MODEIN 0 PULSE(0 {vdd} {34*period + 60n} 1n 1n {2*period} {4*period})
XBMODE TRIM_MODE MODEIN VDD 0 sg13g2_buf_1
VRSTIN RSTIN 0 PULSE(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
XBRST RST RSTIN VDD 0 sg13g2_buf_2

* binary count, one code a period, code N in period N + 2, changed 60 ns into its reset phase;
* bit 4 stays high one period longer, so period 34 holds mid code again, in trim mode
VC0 C0 0 PULSE(0 {vdd} {3*period + 60n} 1n 1n {1*period - 1n} {2*period})
VC1 C1 0 PULSE(0 {vdd} {4*period + 60n} 1n 1n {2*period - 1n} {4*period})
VC2 C2 0 PULSE(0 {vdd} {6*period + 60n} 1n 1n {4*period - 1n} {8*period})
VC3 C3 0 PULSE(0 {vdd} {10*period + 60n} 1n 1n {8*period - 1n} {16*period})
VC4 C4 0 PULSE(0 {vdd} {18*period + 60n} 1n 1n {17*period - 1n} {32*period})
XB0 D0 C0 VDD 0 sg13g2_buf_1
XB1 D1 C1 VDD 0 sg13g2_buf_1
XB2 D2 C2 VDD 0 sg13g2_buf_1
XB3 D3 C3 VDD 0 sg13g2_buf_1
XB4 D4 C4 VDD 0 sg13g2_buf_1

Xro VDD 0 IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
Xdac VDD 0 VPB PD VREF VBASE TRIM_MODE D4 D3 D2 D1 D0 BSTA BSTB bx_trim_dac

* sixteen unit capacitors, plates held at VREF by their drivers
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
XCU16 SUM VREF cap_cmim w=4u l=4u
XCWSUM SUM 0 cparasitic c=30f

* adc sampling capacitor and comparator input
Xadc OUT 0 bench_adc_load
XCCMP OUT 0 cparasitic c=5f
XCWA BSTA 0 cparasitic c=3f
XCWB BSTB 0 cparasitic c=3f

.tran 1n 14.0u

.control
save v(out) v(vbase)
run

* OUT against VBASE at the end of the compute phase of each code
let level = vector(32)
let code = 0
while code < 32
  let at = (code + 3) * 400n - 3n
  meas tran sample find v(out) at=$&at
  meas tran base find v(vbase) at=$&at
  let level[code] = (sample - base) * 1000
  let code = code + 1
end

let lsb = (level[31] - level[0]) / 31
let worst = 0
let wrong = 0
let code = 1
while code < 32
  let step = level[code] - level[code - 1]
  if step * lsb <= 0
    let wrong = wrong + 1
  end
  if abs(step / lsb - 1) > worst
    let worst = abs(step / lsb - 1)
  end
  let code = code + 1
end

* the staircase is centred between codes 15 and 16, so each end is 15.5 steps from mid code
let middle = (level[15] + level[16]) / 2
let low = abs(level[0] - middle)
let high = abs(level[31] - middle)

* the half unit in trim mode, in steps of the staircase, negative when it rounds the search
let at = 35 * 400n - 3n
meas tran sample find v(out) at=$&at
meas tran base find v(vbase) at=$&at
let half_unit_lsb = ((sample - base) * 1000 - level[16]) / lsb
let lsb = abs(lsb)
echo "lsb_mv = $&lsb"
echo "dnl_lsb = $&worst"
echo "nonmonotonic = $&wrong"
echo "range_low_mv = $&low"
echo "range_high_mv = $&high"
echo "mid_code_mv = $&middle"
echo "half_unit_lsb = $&half_unit_lsb"
.endc

.end

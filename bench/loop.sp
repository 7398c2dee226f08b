* read-out loop gain, Tian's method, reset and compute

.include ../cells/bx_trim_dac.spice
.include ../cells/bx_comparator.spice
.include common/drivers.sp
.param vdd=1.0

VDD VDD 0 {vdd}
Xrefs 0 IREF VREF VBASE bench_refs

* control inputs through kit buffers
VPDIN PDIN 0 0
XBPD PD PDIN VDD 0 sg13g2_buf_1
VRSTIN RSTIN 0 {vdd}
XBRST RST RSTIN VDD 0 sg13g2_buf_1

Xro VDD 0 IREF PD VBASE SUM OUT FB RST BSTA BSTB VPB bx_readout

* loop broken between OUT and FB
VINJ FB OUT dc 0 ac 1
IINJ 0 OUT dc 0 ac 0

* The operating point with RST low does not converge through the switch's off-state alone
* (the transient fallback returns a state that is not a dc solution), so an inductor closes the
* loop at dc and is open at every analysis frequency.
LDC SUM FB 1e12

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

* next stages: ADC sampling capacitor, comparator, DAC at mid code
Xadc OUT 0 bench_adc_load
Xcomparator VDD 0 OUT VBASE VPB LOW LOW CMP BUSY bx_comparator
Xdac VDD 0 VPB LOW VREF VBASE LOW HIGH LOW LOW LOW LOW BSTA BSTB bx_trim_dac
Xhigh HIGH VDD 0 sg13g2_tiehi
Xlow LOW VDD 0 sg13g2_tielo
XCWA BSTA 0 cparasitic c=3f
XCWB BSTB 0 cparasitic c=3f

.control
save v(out) v(fb) i(vinj) v(sum) v(vbase) v(bsta) v(bstb) v(xro.xota.t)
op
let vsd = 1000 * min(v(xro.xota.t) - v(bsta), v(xro.xota.t) - v(bstb))
let fwd = 1000 * max(v(xro.xota.t) - v(sum), v(xro.xota.t) - v(vbase))
set pair_vsd = $&vsd
set fwd_bias = $&fwd

* reset, then compute; voltage and current injection in each
ac dec 40 1 1g
alter iinj acmag = 1
alter vinj acmag = 0
ac dec 40 1 1g
alter vrstin dc = 0
alter iinj acmag = 0
alter vinj acmag = 1
ac dec 40 1 1g
alter iinj acmag = 1
alter vinj acmag = 0
ac dec 40 1 1g

* Tv from voltage injection, Ti from current injection, combined
let tv_r = -ac1.v(out) / ac1.v(fb)
let ti_r = (1 + ac2.i(vinj)) / (-ac2.i(vinj))
let t_r = (tv_r * ti_r - 1) / (tv_r + ti_r + 2)
let tv_c = -ac3.v(out) / ac3.v(fb)
let ti_c = (1 + ac4.i(vinj)) / (-ac4.i(vinj))
let t_c = (tv_c * ti_c - 1) / (tv_c + ti_c + 2)
let f = real(frequency)

* first 0 dB crossing, interpolated in log frequency
foreach case r c
  let mag = db(t_$case)
  let ph = 180 / pi * cph(t_$case)
  let k = 1
  while mag[k] > 0
    let k = k + 1
  end
  let x = mag[k-1] / (mag[k-1] - mag[k])
  let fx_$case = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1])))
  let pm_$case = 180 + ph[k-1] + x * (ph[k] - ph[k-1])
end

* loop gain curves for the datasheet's plot
let gain_reset_db = db(t_r)
let phase_reset_deg = 180 / pi * cph(t_r)
let gain_compute_db = db(t_c)
let phase_compute_deg = 180 / pi * cph(t_c)
wrdata loop_gain.txt gain_reset_db phase_reset_deg gain_compute_db phase_compute_deg

let pm = min(pm_r, pm_c)
let ugf = fx_c / 1e6
let a0 = db(t_r[0])
echo "pm_deg = $&pm"
echo "pm_reset_deg = $&pm_r"
echo "pm_compute_deg = $&pm_c"
echo "ugf_mhz = $&ugf"
echo "a0_db = $&a0"
echo "pair_vsd_mv = $pair_vsd"
echo "fwd_mv = $fwd_bias"
.endc

.end

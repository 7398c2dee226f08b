* read-out loop gain, Tian's method, reset and compute

.param vdd=1.0

VDD VDD 0 {vdd}

* bench reference current from its own rail
VRAIL RAIL 0 {vdd}
IBIAS RBIAS 0 1u
XMRD RBIAS RBIAS RAIL RAIL sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRO IREF RBIAS RAIL RAIL sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* base level through its driver's resistance
VBASE VBASESRC 0 0.25
XRBASE VBASESRC VBASE 0 rppd w=1u l=3.5u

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
VREF VREFSRC 0 0.5
XRPLATE VREFSRC PLATE 0 rppd w=2u l=4u
XCU1 SUM PLATE cap_cmim w=4u l=4u
XCU2 SUM PLATE cap_cmim w=4u l=4u
XCU3 SUM PLATE cap_cmim w=4u l=4u
XCU4 SUM PLATE cap_cmim w=4u l=4u
XCU5 SUM PLATE cap_cmim w=4u l=4u
XCU6 SUM PLATE cap_cmim w=4u l=4u
XCU7 SUM PLATE cap_cmim w=4u l=4u
XCU8 SUM PLATE cap_cmim w=4u l=4u
XCU9 SUM PLATE cap_cmim w=4u l=4u
XCU10 SUM PLATE cap_cmim w=4u l=4u
XCU11 SUM PLATE cap_cmim w=4u l=4u
XCU12 SUM PLATE cap_cmim w=4u l=4u
XCU13 SUM PLATE cap_cmim w=4u l=4u
XCU14 SUM PLATE cap_cmim w=4u l=4u
XCU15 SUM PLATE cap_cmim w=4u l=4u
XCU16 SUM PLATE cap_cmim w=4u l=4u
XCWSUM SUM 0 cparasitic c=30f

* adc sampling capacitor and comparator input
XCADC OUT 0 cap_cmim w=18.2u l=18.2u
XCCMP OUT 0 cparasitic c=5f

* trim dac stand-in, 0.75 uA into each boost node
XMDA BSTA VPB VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDB BSTB VPB VDD VDD sg13_lv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCWA BSTA 0 cparasitic c=20f
XCWB BSTB 0 cparasitic c=20f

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
let mag = db(t_r)
let ph = 180 / pi * cph(t_r)
let k = 1
while mag[k] > 0
  let k = k + 1
end
let x = mag[k-1] / (mag[k-1] - mag[k])
let fx_r = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1])))
let pm_r = 180 + ph[k-1] + x * (ph[k] - ph[k-1])
let mag = db(t_c)
let ph = 180 / pi * cph(t_c)
let k = 1
while mag[k] > 0
  let k = k + 1
end
let x = mag[k-1] / (mag[k-1] - mag[k])
let fx_c = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1])))
let pm_c = 180 + ph[k-1] + x * (ph[k] - ph[k-1])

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

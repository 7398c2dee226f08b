betwixt-sum sampled output noise, an estimate from .noise in the compute and reset configurations
.include ../cells/bx_weight_cell.spice
.include ../cells/bx_trim_dac.spice
.include ../cells/bx_comparator.spice
.include common/drivers.sp
.param vdd=1.0
* KLU breaks .noise
.options sparse

Vdd VDD 0 dc {vdd} ac 1
Vbench VBENCH 0 {vdd}
Xrefs 0 IREF VREF VBASE bench_refs

* weight cells, weights 1 and activations 0, so each plate is held at VREF by its driver
* The word lines stay high to give each latch a single operating point. The plates have a
* VREF source of their own, so that the gain from the plates to OUT can be measured alone.
Vvrefp VREFP_SOURCE 0 dc 0.5 ac 0
XRvrefp VREFP_SOURCE VREFP 0 rppd w=4u l=1.5u
Xhigh HIGH VBENCH 0 sg13g2_tiehi
Xlow LOW VBENCH 0 sg13g2_tielo
Xrow0 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow1 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow2 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow3 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow4 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow5 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow6 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow7 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow8 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow9 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow10 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow11 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow12 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow13 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow14 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
Xrow15 VDD 0 VREFP HIGH HIGH LOW LOW EVAL SUM bx_weight_cell
XCsum SUM 0 cparasitic c=25f

* read-out in the column, DAC at mid code
Xro VDD 0 IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
Xdac VDD 0 VPB PD VREF VBASE TRIM_MODE D4 D3 D2 D1 D0 BSTA BSTB bx_trim_dac
Xd4 D4 VBENCH 0 sg13g2_tiehi
Xd3 D3 VBENCH 0 sg13g2_tielo
Xd2 D2 VBENCH 0 sg13g2_tielo
Xd1 D1 VBENCH 0 sg13g2_tielo
Xd0 D0 VBENCH 0 sg13g2_tielo
Xmode TRIM_MODE VBENCH 0 sg13g2_tielo
Xpd PD VBENCH 0 sg13g2_tielo

* with RST low the summing node's only dc path is the switch's off-state, on which the operating
* point does not converge, so an inductor closes the loop at dc and is open at every noise frequency
LDC SUM OUT 1e12
Xadc OUT 0 bench_adc_load
Xcomparator VDD 0 OUT VBASE VPB STROBE STROBE CMP BUSY bx_comparator
Xstrobe STROBE VBENCH 0 sg13g2_tielo

* reset switch and eval through kit gates, reset first
Vrst RST_SOURCE 0 {vdd}
Xrst RST RST_SOURCE VBENCH 0 sg13g2_buf_1
Xeval EVAL RST_SOURCE VBENCH 0 sg13g2_inv_1

* probes: a current into VBASE, a lone unit capacitor, the temperature
Ibase 0 VBASE dc 0 ac 0
Vunit UNIT 0 dc 0 ac 0
XCunit UNIT 0 cap_cmim w=4u l=4u
Btemper TEMPER 0 v=temper

.control
op

* reset: SUM, and the drop across the switch
noise v(sum) vdd dec 20 100 10g 1
noise v(sum,out) vdd dec 20 100 10g 1

* compute: charge gains at 100 kHz, then OUT
alter vrst dc=0
alter vvrefp acmag=1
alter vunit acmag=1
ac lin 1 100k 100k
let gain = mag((v(out) - v(sum)) / (v(xrow0.plate) - v(sum)))
let unit = mag(i(vunit)) / (2 * pi * 100k)
set k_plates = $&gain
set unit = $&unit
alter vvrefp acmag=0
alter vunit acmag=0
alter ibase acmag=1
ac lin 1 100k 100k
let gain = mag((v(out) - v(sum)) / v(sum))
set k_sum = $&gain
alter ibase acmag=0
noise v(out) vdd dec 20 100 10g 1

* weight cells out of each spectrum; their drivers are counted below from kT/C
foreach plot 1 3 5
  setplot noise{$plot}
  let cells = 0 * frequency
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach device xma1 xma2 xmn1 xmn2 xmd1 xmd2 xmd3
      let cells = cells + onoise_n.xrow{$row}.{$device}.nsg13_lv_nmos^2
    end
    foreach device xmp1 xmp2 xmu1 xmu2 xmu3
      let cells = cells + onoise_n.xrow{$row}.{$device}.nsg13_lv_pmos^2
    end
    let cells = cells + onoise_n.xrow{$row}.xru.nr1^2 + onoise_r.xrow{$row}.xcu.r1^2
  end
  let rest = onoise_spectrum^2 - cells
end

setplot new

* k_plates is Cs / Cf, driven on the plates' own reference. k_sum is driven by the current into
* VBASE, which moves SUM with the plates still, so it also holds SUM's wiring and the input pair's
* forward-biased well junction (about 80 fF at tt).
let k_plates = $k_plates
let k_sum = $k_sum
let unit = $unit

* Charge on SUM gives OUT(ts) = (1 + k) SUM(ts) - k SUM(tr) - (SUM - OUT)(tr), RST opening at tr
* and the sample at ts, 190 ns later. Below f1 = 1 / (6 T), where 4 sin^2(pi f T) reaches 1, the
* compute loop (crossover near 5 MHz) follows the noise quasi-statically, so the noise at ts and
* at tr is one process and only its change over T reaches the sample; this also bounds the leakage
* of the floating SUM to what it carries in 190 ns. Above f1 the two instants are counted apart:
* the compute spectrum once, at full weight, and the reset noise frozen at tr.
let kelvin = op1.temper + 273.15
let interval = 190n
let f1 = 1 / (6 * interval)
let f = noise5.frequency
let n = length(f)
let y = noise5.rest * (4 * sin(pi * f * interval)^2 * (f lt f1) + (f ge f1))
let compute = mean(0.5 * (y[0,n-2] + y[1,n-1]) * (f[1,n-1] - f[0,n-2])) * (n - 1)

* The slow part of the reset noise stays at OUT with gain 1, as the read-out's offset does. The
* fast part enters as k_sum SUM - (SUM - OUT); its two terms are added in amplitude, because
* .noise gives no correlation between them.
let y = noise1.rest * (f lt f1)
let reset_low = mean(0.5 * (y[0,n-2] + y[1,n-1]) * (f[1,n-1] - f[0,n-2])) * (n - 1)
let y = noise1.rest * (f ge f1)
let reset_sum = mean(0.5 * (y[0,n-2] + y[1,n-1]) * (f[1,n-1] - f[0,n-2])) * (n - 1)
let y = noise3.rest * (f ge f1)
let reset_switch = mean(0.5 * (y[0,n-2] + y[1,n-1]) * (f[1,n-1] - f[0,n-2])) * (n - 1)
let reset = reset_low + (k_sum * sqrt(reset_sum) + sqrt(reset_switch))^2

* Plate drivers, an upper estimate: each unit's charge carries at most kT Cu at tr and again
* at ts, uncorrelated, because the driver changes from the reset pull-up to the compute one.
* The .noise spectra above show less, since the plates' noise runs past the loop's bandwidth.
let plates = 2 * k_plates^2 * boltz * kelvin / (16 * unit)

* the ADC's own sampling noise on its 500 fF
let adc = boltz * kelvin / 500f

* an estimate from .noise, because ngspice has no periodic noise analysis and its devices are
* silent in transient

let compute_uv = sqrt(compute) * 1e6
let reset_uv = sqrt(reset) * 1e6
let plates_uv = sqrt(plates) * 1e6
let adc_uv = sqrt(adc) * 1e6
let vn_out_uv = sqrt(compute + reset + plates + adc) * 1e6
echo "k_plates = $&k_plates"
echo "k_sum = $&k_sum"
echo "compute_uv = $&compute_uv"
echo "reset_uv = $&reset_uv"
echo "plates_uv = $&plates_uv"
echo "adc_uv = $&adc_uv"
echo "vn_out_uv = $&vn_out_uv"
.endc
.end

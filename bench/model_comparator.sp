betwixt-sum model comparator: input offset by binary search on a static input, no mismatch
.include common/drivers.sp
.param vin=0

Vdd VDD 0 {vdd}
Xrefs 0 IREF VREF VBASE bench_refs
XCbase VBASE 0 cap_cmim w=18.2u l=18.2u

* DAC bias line as bx_bias makes it, 1 uA into a pMOS diode
XMN1 IREF IREF 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 VPB IREF 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 VPB VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* OUT's side: a static level through a kit resistor into the ADC load
Vinp INP_SOURCE 0 {0.25+vin}
XRinp INP_SOURCE INP 0 rppd w=1u l=3.8u
Xadc INP 0 bench_adc_load

Ven EN_SOURCE 0 {vdd}
Xen CMPEN EN_SOURCE VDD 0 sg13g2_buf_1
Vstrobe STROBE_SOURCE 0 PULSE(0 {vdd} 5n 0.2n 0.2n 30n 100n)
Xstrobe STROBE STROBE_SOURCE VDD 0 sg13g2_buf_2
Xcmp VDD 0 INP VBASE VPB CMPEN STROBE CMP BUSY bx_comparator
Xload CMPL CMP VDD 0 sg13g2_buf_1

.control
save v(cmp) v(vdd)

* the ends of the range must decide opposite ways
alterparam vin = -8e-3
reset
tran 0.05n 25n
meas tran at_low find v(cmp) at=24n
alterparam vin = 8e-3
reset
tran 0.05n 25n
meas tran at_high find v(cmp) at=24n
let half = v(vdd)[0] / 2
if at_low gt half
  echo "Error: the comparator decides high at -8 mV"
end
if at_high lt half
  echo "Error: the comparator decides low at +8 mV"
end

* ten halvings, to 16 uV; the bounds are variables because every run starts a new plot
set low = -8e-3
set high = 8e-3
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 0.05n 25n
  let half = v(vdd)[0] / 2
  meas tran decided find v(cmp) at=24n
  if decided gt half
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = 1e3 * ($low + $high) / 2
echo "comparator offset_mv = $&offset_mv"
.endc
.end

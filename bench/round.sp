betwixt-sum trim rounding: the comparator's reference a quarter LSB either side of a code boundary
.include common/bx_ctrl_cosim.sp
.include common/drivers.sp
.param vdd=1.0

* supplies and references rise from 0 over bench_ramp, so the operating point is the unpowered one
Vdd VDD 0 PWL(0 0 {bench_ramp} {vdd})
Vbench VBENCH 0 PWL(0 0 {bench_ramp} {vdd})
* a lighter filter on the bench reference, which settles within 300 ns of power-on, so PD can fall in the first cycle
Xrefs 0 IREF VREF VBASE bench_refs powerup=1 cbias=8u
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VBENCH 0 sg13g2_buf_4

* the comparator's reference: a copy of the VBASE network, stepped by 0.6 mV before each search
Vref REF_SOURCE 0 PWL(0 0 {bench_ramp} 0.24820 5550n 0.24820 5555n 0.24880 8350n 0.24880 8355n 0.24940 11150n 0.24940 11155n 0.25000 13950n 0.25000 13955n 0.25060 16750n 0.25060 16755n 0.25120 19550n 0.25120 19555n 0.25180)
XRref REF_SOURCE REF 0 rppd w=1u l=3.8u
XCref REF 0 cap_cmim w=18.2u l=18.2u
XCbase VBASE 0 cap_cmim w=18.2u l=18.2u

* pins from the vector file through kit buffers
.model stimulus d_source(input_file="$ROOT/bench/stimulus/round.vec")
Astim [pd_d trim_mode_d select_d trim4_d trim3_d trim2_d trim1_d trim0_d bl_d blb_d wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d act0_d act1_d act2_d act3_d act4_d act5_d act6_d act7_d act8_d act9_d act10_d act11_d act12_d act13_d act14_d act15_d] stimulus
Abridge [pd_d trim_mode_d trim4_d trim3_d trim2_d trim1_d trim0_d] [pd_a trim_mode_a trim4_a trim3_a trim2_a trim1_a trim0_a] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Xbpd PD pd_a VBENCH 0 sg13g2_buf_2
Xbmode TRIM_MODE trim_mode_a VBENCH 0 sg13g2_buf_2
Xbt4 TRIM4 trim4_a VBENCH 0 sg13g2_buf_2
Xbt3 TRIM3 trim3_a VBENCH 0 sg13g2_buf_2
Xbt2 TRIM2 trim2_a VBENCH 0 sg13g2_buf_2
Xbt1 TRIM1 trim1_a VBENCH 0 sg13g2_buf_2
Xbt0 TRIM0 trim0_a VBENCH 0 sg13g2_buf_2

* read-out at count 0 with the column's unit capacitors and loads, the DAC, comparator, phases and logic
Xreadout VDD 0 IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
Xdac VDD 0 VPB PD VREF VBASE TRIM_MODE D4 D3 D2 D1 D0 BSTA BSTB bx_trim_dac
Xcomparator VDD 0 OUT REF VPB CMPEN STROBE CMP BUSY bx_comparator
Xphase VDD 0 CLK PD TRIM_MODE BUSY RST EVAL STROBE CLKD CMPEN bx_phase
XMheader VDDC PD VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpdinv PDB PD VDD 0 sg13g2_inv_1
Xtie HIGH VDD 0 sg13g2_tiehi
Xsync1 SYNC CLKD HIGH PDB VDD 0 sg13g2_dfrbpq_1
Xsync2 RSTN CLKD SYNC PDB VDD 0 sg13g2_dfrbpq_1
Xctrl VDDC 0 CLKD RSTN CMP TRIM_MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D4 D3 D2 D1 D0 TC4 TC3 TC2 TC1 TC0 TDONE bx_ctrl_wrap
XCU0 SUM VREF cap_cmim w=4u l=4u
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
XCsum SUM 0 cparasitic c=25f
Xadc OUT 0 bench_adc_load

.tran 1n 22.4u

.control
save v(out) v(ref) v(vdd) v(tdone) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
run
* half the supply at its final level: the supply rises from 0 at the start
let half = v(vdd)[length(v(vdd)) - 1] / 2

* staircase: OUT at count 0 in normal operation for codes 14 to 18
let levels = vector(5)
let index = 0
while index < 5
  let at = (3 + index) * 400n - 3n
  meas tran level find v(out) at=$&at
  let levels[index] = level
  let index = index + 1
end
let lsb_mv = 1000 * (levels[4] - levels[0]) / 4
echo "staircase $&levels"

* each search must end on the code whose normal-mode level lies nearest its reference;
* one within 0.3 mV of the midpoint between two codes is printed and not judged
let errors = 0
let judged = 0
let search = 0
while search < 7
  let at = (13 + 7 * search) * 400n + 250n
  meas tran reference find v(ref) at=$&at
  meas tran done find v(tdone) at=$&at
  let code = 0
  foreach bit 4 3 2 1 0
    meas tran bit_level find v(tc$bit) at=$&at
    let code = code * 2 + (bit_level gt half)
  end
  let distance = abs(levels - reference)
  let nearest = 0
  let index = 1
  while index < 5
    if distance[index] < distance[nearest]
      let nearest = index
    end
    let index = index + 1
  end
  let second = 1
  if nearest eq 1
    let second = 0
  end
  let index = 0
  while index < 5
    if index ne nearest
      if distance[index] < distance[second]
        let second = index
      end
    end
    let index = index + 1
  end
  let margin_mv = 1000 * (distance[second] - distance[nearest]) / 2
  let expected = 14 + nearest
  if done lt half
    let errors = errors + 1
  end
  if margin_mv > 0.3
    let judged = judged + 1
    if code ne expected
      let errors = errors + 1
    end
  end
  echo "search $&search reference $&reference code $&code nearest $&expected margin_mv $&margin_mv"
  let search = search + 1
end
print lsb_mv
print judged
print errors
.endc
.end

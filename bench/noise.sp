betwixt-sum output noise, an estimate from .noise in the compute and reset configurations
.include ../cells/bx_trim_dac.spice
.include ../cells/bx_comparator.spice
.include common/drivers.sp
.param vdd=1.0

Vdd VDD 0 dc {vdd} ac 1
Vbench VBENCH 0 {vdd}
Xrefs 0 IREF VREF VBASE bench_refs

* read-out in the column, DAC at mid code, plates resting at VREF
Xro VDD 0 IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
Xdac VDD 0 VPB PD VREF VBASE TRIM_MODE D4 D3 D2 D1 D0 BSTA BSTB bx_trim_dac
Xd4 D4 VBENCH 0 sg13g2_tiehi
Xd3 D3 VBENCH 0 sg13g2_tielo
Xd2 D2 VBENCH 0 sg13g2_tielo
Xd1 D1 VBENCH 0 sg13g2_tielo
Xd0 D0 VBENCH 0 sg13g2_tielo
Xmode TRIM_MODE VBENCH 0 sg13g2_tielo
Xpd PD VBENCH 0 sg13g2_tielo
XCu0 SUM VREF cap_cmim w=4u l=4u
XCu1 SUM VREF cap_cmim w=4u l=4u
XCu2 SUM VREF cap_cmim w=4u l=4u
XCu3 SUM VREF cap_cmim w=4u l=4u
XCu4 SUM VREF cap_cmim w=4u l=4u
XCu5 SUM VREF cap_cmim w=4u l=4u
XCu6 SUM VREF cap_cmim w=4u l=4u
XCu7 SUM VREF cap_cmim w=4u l=4u
XCu8 SUM VREF cap_cmim w=4u l=4u
XCu9 SUM VREF cap_cmim w=4u l=4u
XCu10 SUM VREF cap_cmim w=4u l=4u
XCu11 SUM VREF cap_cmim w=4u l=4u
XCu12 SUM VREF cap_cmim w=4u l=4u
XCu13 SUM VREF cap_cmim w=4u l=4u
XCu14 SUM VREF cap_cmim w=4u l=4u
XCu15 SUM VREF cap_cmim w=4u l=4u
XCsum SUM 0 cparasitic c=25f

* with RST low the summing node's only dc path is the switch's off-state, on which the operating
* point does not converge, so an inductor closes the loop at dc and is open at every noise frequency
LDC SUM OUT 1e12
Xadc OUT 0 bench_adc_load
Xcomparator VDD 0 OUT VBASE VPB STROBE STROBE CMP BUSY bx_comparator
Xstrobe STROBE VBENCH 0 sg13g2_tielo

* reset switch gate through a kit buffer, low for compute
Vrst RST_SOURCE 0 0
Xrst RST RST_SOURCE VBENCH 0 sg13g2_buf_1

.control
noise v(out) vdd dec 20 100 10g
alter vrst dc=0.9
noise v(out) vdd dec 20 100 10g
let compute = noise2.onoise_total
let reset = noise4.onoise_total

* the noise sampled at the end of the reset phase reaches OUT multiplied by 1 + Cin / Cf
let gain = 1 + (16 * 24.64f + 25f) / 440f
let vn_out_uv = sqrt(compute^2 + (gain * reset)^2) * 1e6
echo "compute phase $&compute V rms, sampled reset $&reset V rms"
print vn_out_uv
.endc
.end

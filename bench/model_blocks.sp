* read-out, trim DAC, sixteen weight cells and phase generator, as the column connects them, with
* the column's wire loads; the comparator is left out and BUSY tied low, which outside trim mode
* is what it drives. Pins come from PWL sources through the bench's pin drivers.

.subckt model_pin IN PIN VSS
XR IN PIN VSS rppd w=0.5u l=2u
XC PIN VSS cparasitic c=20f
.ends model_pin

Vdd VDD 0 PWL(0 0 {bench_ramp} {vdd})
Xrefs 0 IREF VREF VBASE bench_refs powerup=1
Vclk CLK_SOURCE 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Xclk CLK CLK_SOURCE VDD 0 sg13g2_buf_4

XPpd pd_a PD 0 model_pin
XPmode mode_a TRIM_MODE 0 model_pin
XPd4 d4_a D4 0 model_pin
XPd3 d3_a D3 0 model_pin
XPd2 d2_a D2 0 model_pin
XPd1 d1_a D1 0 model_pin
XPd0 d0_a D0 0 model_pin
XPwl wl_a WL 0 model_pin
XPbl bl_a BL 0 model_pin
XPblb blb_a BLB 0 model_pin
XPlow low_a ACTL 0 model_pin
XPhigh high_a ACTH 0 model_pin

Xrow0 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow1 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow2 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow3 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow4 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow5 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow6 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow7 VDD 0 VREF WL BL BLB ACTL EVAL SUM bx_weight_cell
Xrow8 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow9 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow10 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow11 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow12 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow13 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow14 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell
Xrow15 VDD 0 VREF WL BL BLB ACTH EVAL SUM bx_weight_cell

Xreadout VDD 0 IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
Xdac VDD 0 VPB PD VREF VBASE TRIM_MODE D4 D3 D2 D1 D0 BSTA BSTB bx_trim_dac
Xphase VDD 0 CLK PD TRIM_MODE BUSY RST EVAL STROBE CLKD CMPEN bx_phase
Xbusy BUSY VDD 0 sg13g2_tielo

* loads of the column, the comparator's inputs and the ADC
XCbase VBASE 0 cap_cmim w=18.2u l=18.2u
XCsum SUM 0 cparasitic c=25f
XCbl BL 0 cparasitic c=20f
XCblb BLB 0 cparasitic c=20f
XCeval EVAL 0 cparasitic c=30f
XCvref VREF 0 cparasitic c=30f
XCout OUT 0 cparasitic c=10f
XCvbase VBASE 0 cparasitic c=10f
XCrst RST 0 cparasitic c=5f
XCbsta BSTA 0 cparasitic c=3f
XCbstb BSTB 0 cparasitic c=3f
XCvpb VPB VDD cparasitic c=5f
XCcmp OUT 0 cparasitic c=5f
XCcmpb VBASE 0 cparasitic c=5f
Xadc OUT 0 bench_adc_load

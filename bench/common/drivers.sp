.subckt bench_buffers VDD VSS pd_a trim_mode_a select_a trim4_a trim3_a trim2_a trim1_a trim0_a bl_a blb_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a act0_a act1_a act2_a act3_a act4_a act5_a act6_a act7_a act8_a act9_a act10_a act11_a act12_a act13_a act14_a act15_a PD TRIM_MODE SELECT VT4 VT3 VT2 VT1 VT0 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
Xbuf_pd PD pd_a VDD VSS sg13g2_buf_2
Xbuf_trim_mode TRIM_MODE trim_mode_a VDD VSS sg13g2_buf_2
Xbuf_select SELECT select_a VDD VSS sg13g2_buf_2
Xbuf_vt4 VT4 trim4_a VDD VSS sg13g2_buf_2
Xbuf_vt3 VT3 trim3_a VDD VSS sg13g2_buf_2
Xbuf_vt2 VT2 trim2_a VDD VSS sg13g2_buf_2
Xbuf_vt1 VT1 trim1_a VDD VSS sg13g2_buf_2
Xbuf_vt0 VT0 trim0_a VDD VSS sg13g2_buf_2
Xbuf_bl BL bl_a VDD VSS sg13g2_buf_2
Xbuf_blb BLB blb_a VDD VSS sg13g2_buf_2
Xbuf_wl0 WL0 wl0_a VDD VSS sg13g2_buf_2
Xbuf_wl1 WL1 wl1_a VDD VSS sg13g2_buf_2
Xbuf_wl2 WL2 wl2_a VDD VSS sg13g2_buf_2
Xbuf_wl3 WL3 wl3_a VDD VSS sg13g2_buf_2
Xbuf_wl4 WL4 wl4_a VDD VSS sg13g2_buf_2
Xbuf_wl5 WL5 wl5_a VDD VSS sg13g2_buf_2
Xbuf_wl6 WL6 wl6_a VDD VSS sg13g2_buf_2
Xbuf_wl7 WL7 wl7_a VDD VSS sg13g2_buf_2
Xbuf_wl8 WL8 wl8_a VDD VSS sg13g2_buf_2
Xbuf_wl9 WL9 wl9_a VDD VSS sg13g2_buf_2
Xbuf_wl10 WL10 wl10_a VDD VSS sg13g2_buf_2
Xbuf_wl11 WL11 wl11_a VDD VSS sg13g2_buf_2
Xbuf_wl12 WL12 wl12_a VDD VSS sg13g2_buf_2
Xbuf_wl13 WL13 wl13_a VDD VSS sg13g2_buf_2
Xbuf_wl14 WL14 wl14_a VDD VSS sg13g2_buf_2
Xbuf_wl15 WL15 wl15_a VDD VSS sg13g2_buf_2
Xbuf_act0 ACT0 act0_a VDD VSS sg13g2_buf_2
Xbuf_act1 ACT1 act1_a VDD VSS sg13g2_buf_2
Xbuf_act2 ACT2 act2_a VDD VSS sg13g2_buf_2
Xbuf_act3 ACT3 act3_a VDD VSS sg13g2_buf_2
Xbuf_act4 ACT4 act4_a VDD VSS sg13g2_buf_2
Xbuf_act5 ACT5 act5_a VDD VSS sg13g2_buf_2
Xbuf_act6 ACT6 act6_a VDD VSS sg13g2_buf_2
Xbuf_act7 ACT7 act7_a VDD VSS sg13g2_buf_2
Xbuf_act8 ACT8 act8_a VDD VSS sg13g2_buf_2
Xbuf_act9 ACT9 act9_a VDD VSS sg13g2_buf_2
Xbuf_act10 ACT10 act10_a VDD VSS sg13g2_buf_2
Xbuf_act11 ACT11 act11_a VDD VSS sg13g2_buf_2
Xbuf_act12 ACT12 act12_a VDD VSS sg13g2_buf_2
Xbuf_act13 ACT13 act13_a VDD VSS sg13g2_buf_2
Xbuf_act14 ACT14 act14_a VDD VSS sg13g2_buf_2
Xbuf_act15 ACT15 act15_a VDD VSS sg13g2_buf_2
.ends bench_buffers

* bench references, each through its own source impedance; with powerup=1 every source rises
* from 0 over bench_ramp with the supplies, so that a transient starts from an unpowered bench
.subckt bench_refs VSS IREF VREF VBASE powerup=0
Virail IRAIL VSS PWL(0 {vdd*(1-powerup)} {bench_ramp} {vdd})
Ibias RBIAS VSS PWL(0 {1u*(1-powerup)} {bench_ramp} 1u)
XMref RBIAS RBIAS IRAIL IRAIL sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout IREF RBIAS IRAIL IRAIL sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCbias RBIAS IRAIL cap_cmim w=25u l=25u
* pin and wire of the reference current; without it the pd bench stopped at ff on RBIAS
XCiref IREF VSS cparasitic c=20f
Vvref VREF_SOURCE VSS PWL(0 {0.5*(1-powerup)} {bench_ramp} 0.5)
XRvref VREF_SOURCE VREF VSS rppd w=4u l=1.5u
Vvbase VBASE_SOURCE VSS PWL(0 {0.25*(1-powerup)} {bench_ramp} 0.25)
XRvbase VBASE_SOURCE VBASE VSS rppd w=1u l=3.8u
.ends bench_refs

* supply ramp of the benches that start unpowered: done 10 ns before the first pin event
.param bench_ramp=10n

* tester's trim pins: the vector code until SELECT, then TRIM_CODE
.subckt bench_trim_pins VDD VSS SELECT V4 V3 V2 V1 V0 C4 C3 C2 C1 C0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xmux4 TRIM4 V4 C4 SELECT VDD VSS sg13g2_mux2_1
Xmux3 TRIM3 V3 C3 SELECT VDD VSS sg13g2_mux2_1
Xmux2 TRIM2 V2 C2 SELECT VDD VSS sg13g2_mux2_1
Xmux1 TRIM1 V1 C1 SELECT VDD VSS sg13g2_mux2_1
Xmux0 TRIM0 V0 C0 SELECT VDD VSS sg13g2_mux2_1
.ends bench_trim_pins

* ADC sampling capacitor, about 500 fF of kit MIM
.subckt bench_adc_load IN VSS
XCadc IN VSS cap_cmim w=18.2u l=18.2u
.ends bench_adc_load

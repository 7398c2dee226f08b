* pin drivers: the tester's 1 ns edges through about 1 kohm of kit poly each, into 20 fF of pin
* wiring; 42 kit buffers here took a fifth of every column run's device evaluations
.subckt bench_pin_drivers VSS pd_a trim_mode_a trim4_a trim3_a trim2_a trim1_a trim0_a bl_a blb_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a act0_a act1_a act2_a act3_a act4_a act5_a act6_a act7_a act8_a act9_a act10_a act11_a act12_a act13_a act14_a act15_a PD TRIM_MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
Xdrive_pd pd_a PD VSS rppd w=0.5u l=2u
XCpin_pd PD VSS cparasitic c=20f
Xdrive_trim_mode trim_mode_a TRIM_MODE VSS rppd w=0.5u l=2u
XCpin_trim_mode TRIM_MODE VSS cparasitic c=20f
Xdrive_trim4 trim4_a TRIM4 VSS rppd w=0.5u l=2u
XCpin_trim4 TRIM4 VSS cparasitic c=20f
Xdrive_trim3 trim3_a TRIM3 VSS rppd w=0.5u l=2u
XCpin_trim3 TRIM3 VSS cparasitic c=20f
Xdrive_trim2 trim2_a TRIM2 VSS rppd w=0.5u l=2u
XCpin_trim2 TRIM2 VSS cparasitic c=20f
Xdrive_trim1 trim1_a TRIM1 VSS rppd w=0.5u l=2u
XCpin_trim1 TRIM1 VSS cparasitic c=20f
Xdrive_trim0 trim0_a TRIM0 VSS rppd w=0.5u l=2u
XCpin_trim0 TRIM0 VSS cparasitic c=20f
Xdrive_bl bl_a BL VSS rppd w=0.5u l=2u
XCpin_bl BL VSS cparasitic c=20f
Xdrive_blb blb_a BLB VSS rppd w=0.5u l=2u
XCpin_blb BLB VSS cparasitic c=20f
Xdrive_wl0 wl0_a WL0 VSS rppd w=0.5u l=2u
XCpin_wl0 WL0 VSS cparasitic c=20f
Xdrive_wl1 wl1_a WL1 VSS rppd w=0.5u l=2u
XCpin_wl1 WL1 VSS cparasitic c=20f
Xdrive_wl2 wl2_a WL2 VSS rppd w=0.5u l=2u
XCpin_wl2 WL2 VSS cparasitic c=20f
Xdrive_wl3 wl3_a WL3 VSS rppd w=0.5u l=2u
XCpin_wl3 WL3 VSS cparasitic c=20f
Xdrive_wl4 wl4_a WL4 VSS rppd w=0.5u l=2u
XCpin_wl4 WL4 VSS cparasitic c=20f
Xdrive_wl5 wl5_a WL5 VSS rppd w=0.5u l=2u
XCpin_wl5 WL5 VSS cparasitic c=20f
Xdrive_wl6 wl6_a WL6 VSS rppd w=0.5u l=2u
XCpin_wl6 WL6 VSS cparasitic c=20f
Xdrive_wl7 wl7_a WL7 VSS rppd w=0.5u l=2u
XCpin_wl7 WL7 VSS cparasitic c=20f
Xdrive_wl8 wl8_a WL8 VSS rppd w=0.5u l=2u
XCpin_wl8 WL8 VSS cparasitic c=20f
Xdrive_wl9 wl9_a WL9 VSS rppd w=0.5u l=2u
XCpin_wl9 WL9 VSS cparasitic c=20f
Xdrive_wl10 wl10_a WL10 VSS rppd w=0.5u l=2u
XCpin_wl10 WL10 VSS cparasitic c=20f
Xdrive_wl11 wl11_a WL11 VSS rppd w=0.5u l=2u
XCpin_wl11 WL11 VSS cparasitic c=20f
Xdrive_wl12 wl12_a WL12 VSS rppd w=0.5u l=2u
XCpin_wl12 WL12 VSS cparasitic c=20f
Xdrive_wl13 wl13_a WL13 VSS rppd w=0.5u l=2u
XCpin_wl13 WL13 VSS cparasitic c=20f
Xdrive_wl14 wl14_a WL14 VSS rppd w=0.5u l=2u
XCpin_wl14 WL14 VSS cparasitic c=20f
Xdrive_wl15 wl15_a WL15 VSS rppd w=0.5u l=2u
XCpin_wl15 WL15 VSS cparasitic c=20f
Xdrive_act0 act0_a ACT0 VSS rppd w=0.5u l=2u
XCpin_act0 ACT0 VSS cparasitic c=20f
Xdrive_act1 act1_a ACT1 VSS rppd w=0.5u l=2u
XCpin_act1 ACT1 VSS cparasitic c=20f
Xdrive_act2 act2_a ACT2 VSS rppd w=0.5u l=2u
XCpin_act2 ACT2 VSS cparasitic c=20f
Xdrive_act3 act3_a ACT3 VSS rppd w=0.5u l=2u
XCpin_act3 ACT3 VSS cparasitic c=20f
Xdrive_act4 act4_a ACT4 VSS rppd w=0.5u l=2u
XCpin_act4 ACT4 VSS cparasitic c=20f
Xdrive_act5 act5_a ACT5 VSS rppd w=0.5u l=2u
XCpin_act5 ACT5 VSS cparasitic c=20f
Xdrive_act6 act6_a ACT6 VSS rppd w=0.5u l=2u
XCpin_act6 ACT6 VSS cparasitic c=20f
Xdrive_act7 act7_a ACT7 VSS rppd w=0.5u l=2u
XCpin_act7 ACT7 VSS cparasitic c=20f
Xdrive_act8 act8_a ACT8 VSS rppd w=0.5u l=2u
XCpin_act8 ACT8 VSS cparasitic c=20f
Xdrive_act9 act9_a ACT9 VSS rppd w=0.5u l=2u
XCpin_act9 ACT9 VSS cparasitic c=20f
Xdrive_act10 act10_a ACT10 VSS rppd w=0.5u l=2u
XCpin_act10 ACT10 VSS cparasitic c=20f
Xdrive_act11 act11_a ACT11 VSS rppd w=0.5u l=2u
XCpin_act11 ACT11 VSS cparasitic c=20f
Xdrive_act12 act12_a ACT12 VSS rppd w=0.5u l=2u
XCpin_act12 ACT12 VSS cparasitic c=20f
Xdrive_act13 act13_a ACT13 VSS rppd w=0.5u l=2u
XCpin_act13 ACT13 VSS cparasitic c=20f
Xdrive_act14 act14_a ACT14 VSS rppd w=0.5u l=2u
XCpin_act14 ACT14 VSS cparasitic c=20f
Xdrive_act15 act15_a ACT15 VSS rppd w=0.5u l=2u
XCpin_act15 ACT15 VSS cparasitic c=20f
.ends bench_pin_drivers

* bench references, each through its own source impedance; with powerup=1 every source rises
* from 0 over bench_ramp with the supplies, so that a transient starts from an unpowered bench
.subckt bench_refs VSS IREF VREF VBASE powerup=0 cbias=25u
Virail IRAIL VSS PWL(0 {vdd*(1-powerup)} {bench_ramp} {vdd})
Ibias RBIAS VSS PWL(0 {1u*(1-powerup)} {bench_ramp} 1u)
XMref RBIAS RBIAS IRAIL IRAIL sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMout IREF RBIAS IRAIL IRAIL sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCbias RBIAS IRAIL cap_cmim w={cbias} l={cbias}
* pin and wire of the reference current; without it the pd bench stopped at ff on RBIAS
XCiref IREF VSS cparasitic c=20f
Vvref VREF_SOURCE VSS PWL(0 {0.5*(1-powerup)} {bench_ramp} 0.5)
XRvref VREF_SOURCE VREF VSS rppd w=4u l=1.5u
Vvbase VBASE_SOURCE VSS PWL(0 {0.25*(1-powerup)} {bench_ramp} 0.25)
XRvbase VBASE_SOURCE VBASE VSS rppd w=1u l=3.8u
.ends bench_refs

* supply ramp of the benches that start unpowered: done 10 ns before the first pin event
.param bench_ramp=10n

* ADC sampling capacitor, about 500 fF of kit MIM
.subckt bench_adc_load IN VSS
XCadc IN VSS cap_cmim w=18.2u l=18.2u
.ends bench_adc_load

* the bench and the column start unpowered and rise together over bench_ramp: the operating point
* is then the trivial one, and ngspice's fallback (which leaves the pin vectors unstarted) never runs.
* A deck that sets bench_powerup=0 after this file starts from the operating point in power-down.
.param bench_powerup=1
Vbench VBENCH 0 PWL(0 {vdd*(1-bench_powerup)} {bench_ramp} {vdd})
Xrefs 0 IREF VREF VBASE bench_refs powerup={bench_powerup}

* pins from the vector file, each through its driver
Astim [pd_d trim_mode_d select_d trim4_d trim3_d trim2_d trim1_d trim0_d bl_d blb_d wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d act0_d act1_d act2_d act3_d act4_d act5_d act6_d act7_d act8_d act9_d act10_d act11_d act12_d act13_d act14_d act15_d] stimulus
Abridge [pd_d trim_mode_d select_d trim4_d trim3_d trim2_d trim1_d trim0_d bl_d blb_d wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d act0_d act1_d act2_d act3_d act4_d act5_d act6_d act7_d act8_d act9_d act10_d act11_d act12_d act13_d act14_d act15_d] [pd_a trim_mode_a select_a trim4_a trim3_a trim2_a trim1_a trim0_a bl_a blb_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a act0_a act1_a act2_a act3_a act4_a act5_a act6_a act7_a act8_a act9_a act10_a act11_a act12_a act13_a act14_a act15_a] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Xdrivers 0 pd_a trim_mode_a select_a trim4_a trim3_a trim2_a trim1_a trim0_a bl_a blb_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a act0_a act1_a act2_a act3_a act4_a act5_a act6_a act7_a act8_a act9_a act10_a act11_a act12_a act13_a act14_a act15_a PD TRIM_MODE SELECT VT4 VT3 VT2 VT1 VT0 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 bench_pin_drivers
Xmacro VDD 0 IREF VREF VBASE CLK PD TRIM_MODE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT TC4 TC3 TC2 TC1 TC0 TDONE bx_macro

* ADC load, and the tester: the vector code until SELECT, then the search result fed back
Xadc OUT 0 bench_adc_load
Xpins VBENCH 0 SELECT VT4 VT3 VT2 VT1 VT0 TC4 TC3 TC2 TC1 TC0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bench_trim_pins


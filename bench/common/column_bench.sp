* the bench and the column start unpowered and rise together over bench_ramp: the operating point
* is then the trivial one, and ngspice's fallback (which leaves the pin vectors unstarted) never runs.
* A deck that sets bench_powerup=0 after this file starts from the operating point in power-down.
.param bench_powerup=1
.param bench_cbias=25u
Vbench VBENCH 0 PWL(0 {vdd*(1-bench_powerup)} {bench_ramp} {vdd})
Xrefs 0 IREF VREF VBASE bench_refs powerup={bench_powerup} cbias={bench_cbias}

* pins from the vector file, each through its driver
Astim [pd_d trim_mode_d select_d trim4_d trim3_d trim2_d trim1_d trim0_d bl_d blb_d wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d act0_d act1_d act2_d act3_d act4_d act5_d act6_d act7_d act8_d act9_d act10_d act11_d act12_d act13_d act14_d act15_d] stimulus
Abridge [pd_d trim_mode_d pick4_d pick3_d pick2_d pick1_d pick0_d bl_d blb_d wl0_d wl1_d wl2_d wl3_d wl4_d wl5_d wl6_d wl7_d wl8_d wl9_d wl10_d wl11_d wl12_d wl13_d wl14_d wl15_d act0_d act1_d act2_d act3_d act4_d act5_d act6_d act7_d act8_d act9_d act10_d act11_d act12_d act13_d act14_d act15_d] [pd_a trim_mode_a trim4_a trim3_a trim2_a trim1_a trim0_a bl_a blb_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a act0_a act1_a act2_a act3_a act4_a act5_a act6_a act7_a act8_a act9_a act10_a act11_a act12_a act13_a act14_a act15_a] bridge
.model bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Xdrivers 0 pd_a trim_mode_a trim4_a trim3_a trim2_a trim1_a trim0_a bl_a blb_a wl0_a wl1_a wl2_a wl3_a wl4_a wl5_a wl6_a wl7_a wl8_a wl9_a wl10_a wl11_a wl12_a wl13_a wl14_a wl15_a act0_a act1_a act2_a act3_a act4_a act5_a act6_a act7_a act8_a act9_a act10_a act11_a act12_a act13_a act14_a act15_a PD TRIM_MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 bench_pin_drivers
Xmacro VDD 0 IREF VREF VBASE CLK PD TRIM_MODE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT TC4 TC3 TC2 TC1 TC0 TDONE bx_macro

* ADC load
Xadc OUT 0 bench_adc_load

* the tester drives the vector code until SELECT, then TRIM_CODE as it reads it back
XCpin_tc4 TC4 0 cparasitic c=20f
XCpin_tc3 TC3 0 cparasitic c=20f
XCpin_tc2 TC2 0 cparasitic c=20f
XCpin_tc1 TC1 0 cparasitic c=20f
XCpin_tc0 TC0 0 cparasitic c=20f
Aread [TC4 TC3 TC2 TC1 TC0] [tc4_d tc3_d tc2_d tc1_d tc0_d] tester_read
.model tester_read adc_bridge in_low={vdd/2} in_high={vdd/2}
Avector4 [trim4_d ~select_d] vector4_d tester_and
Avector3 [trim3_d ~select_d] vector3_d tester_and
Avector2 [trim2_d ~select_d] vector2_d tester_and
Avector1 [trim1_d ~select_d] vector1_d tester_and
Avector0 [trim0_d ~select_d] vector0_d tester_and
Acode4 [tc4_d select_d] code4_d tester_and
Acode3 [tc3_d select_d] code3_d tester_and
Acode2 [tc2_d select_d] code2_d tester_and
Acode1 [tc1_d select_d] code1_d tester_and
Acode0 [tc0_d select_d] code0_d tester_and
Apick4 [vector4_d code4_d] pick4_d tester_or
Apick3 [vector3_d code3_d] pick3_d tester_or
Apick2 [vector2_d code2_d] pick2_d tester_or
Apick1 [vector1_d code1_d] pick1_d tester_or
Apick0 [vector0_d code0_d] pick0_d tester_or
.model tester_and d_and(rise_delay=0.5n fall_delay=0.5n)
.model tester_or d_or(rise_delay=0.5n fall_delay=0.5n)


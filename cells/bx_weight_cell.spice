.subckt bx_weight_cell VDD VSS VREF WL BL BLB ACT EVAL SUM

* latch
* nmos at minimum length leaks least in this kit (reverse short-channel effect), 0.39 nA at ff 85 C
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* long, narrow pull-ups: low leakage, and weak enough for the access devices to win at sf
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* access
XMA1 BL WL Q VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMA2 BLB WL QB VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

* plate driver, nand3 on the vref rail
* the pull-down stack is starved by its two long devices, which sets the falling edge near 15 ns
* EVAL switches the ground end, so the stack shares its charge with the plate during reset,
* while the pull-ups still hold the plate
XMD2 PLATE Q D1 VSS sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3 D1 ACT D2 VSS sg13_lv_nmos w=0.15u l=2.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1 D2 EVAL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the pull-ups see only 0.5 V of gate drive, which is near threshold at ss, so the
* rising edge is set by the series resistor instead and the eval device is made wide
XMU1 UP EVAL VREF VREF sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU2 UP Q VREF VREF sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 UP ACT VREF VREF sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 190 kohm
XRU UP PLATE VSS rhigh w=0.5u l=64u

* unit capacitor
* Magic adds 0.325 fF between the plates of every drawn unit with its contact and lead, 0.29 fF of
* it already in the model's perimeter term. The extracted feedback units carry it, so the row unit
* carries it here and Cs/Cf stays a ratio of like units.
XCU SUM PLATE cap_cmim w=4u l=4u
XCUW SUM PLATE cparasitic c=0.325f

.ends bx_weight_cell

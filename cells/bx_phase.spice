.subckt bx_phase VDD VSS CLK PD TRIM_MODE BUSY RST EVAL STROBE CLKD CMPEN

* clock gate: CLK meets PD in the first gate, so nothing behind it toggles in power-down
XGATE GB CLK PD VDD VSS sg13g2_nor2_1

* reset delay, 12 ns for the rising edge at tt (9 ns at ff, 22 ns at ss)
XMS1P R1 GB VDD VDD sg13_lv_pmos w=0.15u l=2.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1N R1 GB VSS VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCS1 R1 VSS cap_cmim w=4u l=4u
XSQ1 R1B R1 VDD VSS sg13g2_inv_1
XSQ2 RI R1B VDD VSS sg13g2_inv_1

* eval guard: delays only the release of EVAL, at least 3 ns after RST opens
XMS2P E1 RI VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2N E1 RI VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCS2 E1 VSS cap_cmim w=2.5u l=2.5u
XSQ3 RD E1 VDD VSS sg13g2_inv_1

* reset and eval
XORST RST RI VDD VSS sg13g2_buf_2
XNEV EVB RI RD TRIM_MODE VDD VSS sg13g2_nor3_1
XOEV EVAL EVB VDD VSS sg13g2_buf_4

* comparator enable and strobe
* the strobe runs from the CLK rise until CLKD has risen, so BUSY stays low until bx_ctrl
* has sampled the decision
XMODE TMB TRIM_MODE VDD VSS sg13g2_inv_1
XNEN CMPEN TMB PD VDD VSS sg13g2_nor2_1
XNST STROBE GB TMB PD CLKD VDD VSS sg13g2_nor4_2

* ready delay, HOLD falls at least 5 ns after BUSY
XMW1P W1 BUSY VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMW1N W1 BUSY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCW1 W1 VSS cap_cmim w=4u l=4u
XMW2N W2 W1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW2P W2 W1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two more stages square the slow ramp of W1: a slow HOLD inside the CLKD-STROBE loop made
* ngspice stop with "timestep too small" as the loop regenerated
XMW3N W3 W2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW3P W3 W2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW4N HOLD W3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMW4P HOLD W3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* CLKD waits for HOLD while the comparator is strobed
* PD is left out, so CLKD stays high through power-down and the release of PD brings no
* CLKD edge while the synchroniser leaves reset
XMGN1 CK R1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN3 CK STROBE G1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN4 G1 HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGP1 G3 R1B VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGP3 CK STROBE G3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMGP4 CK HOLD G3 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock driver for the trim logic and the reset synchroniser
XMD1N CKB CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1P CKB CK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD2N CLKD CKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMD2P CLKD CKB VDD VDD sg13_lv_pmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends bx_phase

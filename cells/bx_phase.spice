.subckt bx_phase VDD VSS CLK PD TRIM_MODE RST EVAL STROBE CLKD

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

* outputs
XORST RST RI VDD VSS sg13g2_buf_2
XNEV EN RI RD TRIM_MODE VDD VSS sg13g2_nor3_1
XOEV EVAL EN VDD VSS sg13g2_buf_4
XNCK CLKD R1B PD VDD VSS sg13g2_nor2_2
XMODE TMB TRIM_MODE VDD VSS sg13g2_inv_1
* the strobe ends once RST has closed, so the comparator's reset kick lands while the
* read-out is still in reset and is gone before RST opens
XNST STROBE GB TMB PD RD VDD VSS sg13g2_nor4_2

.ends bx_phase

.subckt bx_ota VDD VSS PDB PB NS VG VBASE SUM OUT A B

* tail and bulk-driven pair
XMT T PB VDD VDD sg13_lv_pmos w=20u l=2u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u ; 10 uA, five PB units
XM1 A VG T SUM sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 16 um2 for offset, weak inversion for gmb
XM2 B VG T VBASE sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* load with triode gm-boost
XM3 A G SL VSS sg13_lv_nmos w=4.4u l=2u ng=4 as=1.496p ad=1.496p ps=11.52u pd=11.52u ; 4.75 uA, same density as M6
XM4 B G SL VSS sg13_lv_nmos w=4.4u l=2u ng=4 as=1.496p ad=1.496p ps=11.52u pd=11.52u
XMR1 A VDD G VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 300 kohm
XMR2 B VDD G VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMFL SL PDB VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; footer, same drop as MF6

* inverting current buffer for the outer miller capacitor, dc twin on B
XMPX X PB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1 uA
XMNX X X VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNXA A X VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPY Y PB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNY Y Y VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNYB B Y VSS VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
XM6 D6 A S6 VSS sg13_lv_nmos w=7.7u l=2u ng=7 as=2.618p ad=2.618p ps=20.16u pd=20.16u ; 8 uA at the load's density
XMF6 S6 PDB VSS VSS sg13_lv_nmos w=2.8u l=0.13u as=0.952p ad=0.952p ps=6.28u pd=6.28u ; cuts the leak from C in power-down
XMC6 C NC D6 VSS sg13_lv_nmos w=7.7u l=0.5u ng=7 as=2.618p ad=2.618p ps=20.16u pd=20.16u
XM5 C PB VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; 8 uA
XMUC C PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode bias: D6 sits one M6 gate voltage above ground, as A does
XMPC NC PB VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC NC NC NR VSS sg13_lv_nmos w=1.1u l=0.5u as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMNR NR NR VSS VSS sg13_lv_nmos w=1.1u l=2u as=0.374p ad=0.374p ps=2.88u pd=2.88u

* output stage
XM7 OUT C VDD VDD sg13_lv_pmos w=36u l=0.3u ng=9 as=12.24p ad=12.24p ps=78.12u pd=78.12u ; gm about 0.45 mS
XM8 OUT NS VSS VSS sg13_lv_nmos w=48u l=3u ng=12 as=16.32p ad=16.32p ps=104.16u pd=104.16u ; 24 uA, long for output resistance at 0.25 V

* nested miller compensation
* The outer capacitor returns through the X mirror, because the path from A to OUT does not invert.
XCM1 OUT X cap_cmim w=10u l=10u
XCM2 OUT CZ cap_cmim w=22u l=22u
XRZ CZ C VSS rppd w=0.5u l=30u ; zero that damps the output pole pair in reset, 55 deg held at ss with bcs passives

.ends bx_ota

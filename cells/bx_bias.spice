.subckt bx_bias VDD VSS IREF PD VBASE PDB PB NS VG VPB

* power-down inverter
XMPI PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference diode with self-biased cascode
* The reference branch stays on in power-down, so the bench current keeps NB alive.
XRC IREF NB VSS rhigh w=0.5u l=45u ; about 140 mV at 1 uA
XMC0 NB IREF P0 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN0 P0 NB VSS VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long, so NB leaves room for the cascode

* cascode line of the output branches, grounded in power-down
* NB stays on every mirror gate in power-down, because grounding it cost 160 ns of recharge
* from the bench current at every wake. The mirror channels stay inverted, and an off device
* stacked under each cascode opens the branch.
XMTN2 IREF PDB NCX VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTP2 IREF PD NCX VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN2 NCX PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos bias line, 2 uA
XMN1 P1 NB VSS VSS sg13_lv_nmos w=4u l=6u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMS1 P1 PDB Q1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacks with the cascode, so the branch leaks little
XMC1 PB NCX Q1 VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XMP1 PB PB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit for tail, second stage and replica
XMUP1 PB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim dac mirror line, 1 uA
XMN2 P2 NB VSS VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 P2 PDB Q2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 VPB NCX Q2 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 VPB VPB VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; 0.25 uA per unit W/L, 4 um fingers
XMUP2 VPB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output sink line, 2 uA
XMP3 NS PB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 NS NS VSS VSS sg13_lv_nmos w=4u l=3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one finger of M8
XMDN3 NS PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pair gate bias from a replica of pair and load
* SR sits one load V_GS plus a denser-diode step above ground, and the pair replica drops VG
* one pair V_SG below it, so the pair's V_SD follows that step at every corner.
XMP4 SR PB VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA
XMN4 SR SR VSS VSS sg13_lv_nmos w=0.5u l=7u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sets the step, about 0.17 V
XMR VG VG SR VBASE sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one pair finger at 1 uA
XMN5 VG NB VSS VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDN5 VG PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up boost after power-down
* DLB falls slowly once PD is released, so the extra sink on PB and VPB fades out within
* about 100 ns and no current is held in power-down.
XMDP DLB PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDN DLB PDB VSS VSS sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCD DLB VSS cap_cmim w=8u l=8u
XMBA1 PB PDB BA1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB1 BA1 DLB BB1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBC1 BB1 NB BF VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short, to keep gate off NB
XMBA2 VPB PDB BA2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB2 BA2 DLB BB2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBC2 BB2 NB BF VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VPB carries little gate now, so its boost is a third of PB's
XMBF BF PDB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u

.ends bx_bias

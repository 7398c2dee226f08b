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

* wake boost on PB and VPB
* Each sense device is its line's diode at the density of a 1 uA reference sink, made 35% wider.
* While the line is above its level, the reference's excess is mirrored onto the line, so the
* boost fades as the line falls and ends a few mV above its level, and the line settles from
* above. A higher gain overshoots on the delay through JP and EP.
* The reference sinks are switched at the source and held on NB in power-down, so at wake they
* take from NB about the channel charge that the line mirrors give back to it as their drains rise.
XMKP JP PB VDD VDD sg13_lv_pmos w=2.7u l=2u as=0.918p ad=0.918p ps=6.08u pd=6.08u ; half XMP1, 35% wider
XMNJP PJP NB SJP VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA, as XMN2
XMSJP SJP PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide, little drop under the mirror
XMHJP SJP PD NB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCJP JP NCX PJP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XMC2
XMDJP JP JP VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOJP EP JP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; four times XMDJP, eight in all onto PB
XMDEP EP EP VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLEP EP NB VSS VSS sg13_lv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 0.3 uA, takes XMOJP's leak when hot
XMBP PB EP BP VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice XMDEP, 1 um as it leaks about 10 nA/um off PB at ff
XMSBP BP PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacks under XMBP, which alone leaks 12 nA in power-down at ff
XMKV JV VPB VDD VDD sg13_lv_pmos w=10.8u l=2u ng=2 as=3.672p ad=3.672p ps=22.96u pd=22.96u ; XMP2, 35% wider
XMNJV PJV NB SJV VSS sg13_lv_nmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSJV SJV PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHJV SJV PD NB VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCJV JV NCX PJV VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDJV JV JV VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOJV EV JV VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; twice XMDJV, as VPB overshot at four
XMDEV EV EV VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLEV EV NB VSS VSS sg13_lv_nmos w=0.5u l=5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBV VPB EV BV VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSBV BV PDB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bx_bias

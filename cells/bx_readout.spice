.subckt bx_readout VDD VSS IREF PD VBASE SUM OUT FB RST BSTA BSTB VPB

Xbias VDD VSS IREF PD VBASE PDB PB NS VG VPB bx_bias
Xota VDD VSS PDB PB NS VG VBASE SUM OUT BSTA BSTB bx_ota

* feedback capacitor, 17 units of Cu and one of 3.3 x 3.3 um
* The fractional unit is 3.3 um, not the 3.7 um of the bare ratio, because the loop's finite gain
* and SUM's load take 0.36% of the step and the array's wiring 0.3%.
XCF1 SUM FB cap_cmim w=4u l=4u
XCF2 SUM FB cap_cmim w=4u l=4u
XCF3 SUM FB cap_cmim w=4u l=4u
XCF4 SUM FB cap_cmim w=4u l=4u
XCF5 SUM FB cap_cmim w=4u l=4u
XCF6 SUM FB cap_cmim w=4u l=4u
XCF7 SUM FB cap_cmim w=4u l=4u
XCF8 SUM FB cap_cmim w=4u l=4u
XCF9 SUM FB cap_cmim w=4u l=4u
XCF10 SUM FB cap_cmim w=4u l=4u
XCF11 SUM FB cap_cmim w=4u l=4u
XCF12 SUM FB cap_cmim w=4u l=4u
XCF13 SUM FB cap_cmim w=4u l=4u
XCF14 SUM FB cap_cmim w=4u l=4u
XCF15 SUM FB cap_cmim w=4u l=4u
XCF16 SUM FB cap_cmim w=4u l=4u
XCF17 SUM FB cap_cmim w=4u l=4u
XCF18 SUM FB cap_cmim w=3.3u l=3.3u

* reset switch and power-down clamp
XMRS SUM RST FB VSS sg13_lv_nmos w=1.5u l=0.3u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; gate 0 and source near 0.25 V keep it shut when hot
* half-size dummy on SUM, driven by the complement, takes back the switch's channel charge
XMRI RSTB RST VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRJ RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRD SUM RSTB SUM VSS sg13_lv_nmos w=0.75u l=0.3u as=0.255p ad=0.255p ps=2.18u pd=2.18u

XMCL OUT PD VBASE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bx_readout

.subckt bx_column VDD VSS IREF VREF VBASE CLK PD TRIM_MODE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB OUT VDDC CLKD RSTN CMP D4 D3 D2 D1 D0

* weight cells
Xrow0 VDD VSS VREF WL0 BL BLB ACT0 EVAL SUM bx_weight_cell
Xrow1 VDD VSS VREF WL1 BL BLB ACT1 EVAL SUM bx_weight_cell
Xrow2 VDD VSS VREF WL2 BL BLB ACT2 EVAL SUM bx_weight_cell
Xrow3 VDD VSS VREF WL3 BL BLB ACT3 EVAL SUM bx_weight_cell
Xrow4 VDD VSS VREF WL4 BL BLB ACT4 EVAL SUM bx_weight_cell
Xrow5 VDD VSS VREF WL5 BL BLB ACT5 EVAL SUM bx_weight_cell
Xrow6 VDD VSS VREF WL6 BL BLB ACT6 EVAL SUM bx_weight_cell
Xrow7 VDD VSS VREF WL7 BL BLB ACT7 EVAL SUM bx_weight_cell
Xrow8 VDD VSS VREF WL8 BL BLB ACT8 EVAL SUM bx_weight_cell
Xrow9 VDD VSS VREF WL9 BL BLB ACT9 EVAL SUM bx_weight_cell
Xrow10 VDD VSS VREF WL10 BL BLB ACT10 EVAL SUM bx_weight_cell
Xrow11 VDD VSS VREF WL11 BL BLB ACT11 EVAL SUM bx_weight_cell
Xrow12 VDD VSS VREF WL12 BL BLB ACT12 EVAL SUM bx_weight_cell
Xrow13 VDD VSS VREF WL13 BL BLB ACT13 EVAL SUM bx_weight_cell
Xrow14 VDD VSS VREF WL14 BL BLB ACT14 EVAL SUM bx_weight_cell
Xrow15 VDD VSS VREF WL15 BL BLB ACT15 EVAL SUM bx_weight_cell

* read-out, FB tied to OUT here so that the loop bench can break it
Xreadout VDD VSS IREF PD VBASE SUM OUT OUT RST BSTA BSTB VPB bx_readout
Xdac VDD VSS VPB PD VREF VBASE TRIM_MODE D4 D3 D2 D1 D0 BSTA BSTB bx_trim_dac
Xcomparator VDD VSS OUT VBASE VPB CMPEN STROBE CMP BUSY bx_comparator
Xphase VDD VSS CLK PD TRIM_MODE BUSY RST EVAL STROBE CLKD CMPEN bx_phase

* trim logic supply header, off in power-down
* long channel: in this kit the pMOS off-current falls with length
XMheader VDDC PD VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset synchroniser on the permanent supply
* it is cleared by PD and releases the logic two CLKD edges after its supply returns
Xpdinv PDB PD VDD VSS sg13g2_inv_1
Xtie HIGH VDD VSS sg13g2_tiehi
Xsync1 SYNC CLKD HIGH PDB VDD VSS sg13g2_dfrbpq_1
Xsync2 RSTN CLKD SYNC PDB VDD VSS sg13g2_dfrbpq_1

* base level filter, about 500 fF, also balances the comparator's kickback against OUT
XCbase VBASE VSS cap_cmim w=18.2u l=18.2u

* estimated wire loads
XCsum SUM VSS cparasitic c=25f
XCbl BL VSS cparasitic c=20f
XCblb BLB VSS cparasitic c=20f
XCeval EVAL VSS cparasitic c=30f
XCvref VREF VSS cparasitic c=30f
XCout OUT VSS cparasitic c=10f
XCvbase VBASE VSS cparasitic c=10f
XCrst RST VSS cparasitic c=5f
XCbsta BSTA VSS cparasitic c=3f
XCbstb BSTB VSS cparasitic c=3f
XCvpb VPB VDD cparasitic c=5f
.ends bx_column

.subckt bx_macro VDD VSS IREF VREF VBASE CLK PD TRIM_MODE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE
Xcolumn VDD VSS IREF VREF VBASE CLK PD TRIM_MODE ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB OUT VDDC CLKD RSTN CMP D4 D3 D2 D1 D0 bx_column
Xctrl VDDC VSS CLKD RSTN CMP TRIM_MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 D4 D3 D2 D1 D0 TRIM_CODE4 TRIM_CODE3 TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 TRIM_DONE bx_ctrl_wrap
.ends bx_macro

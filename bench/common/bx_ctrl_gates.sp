.include ../../build/logic/bx_ctrl_gates.spice

.subckt bx_ctrl_wrap VDDC VSS CLKD RSTN CMP TRIM_MODE T4 T3 T2 T1 T0 D4 D3 D2 D1 D0 C4 C3 C2 C1 C0 DONE
XGATES VDDC VSS CLKD RSTN CMP TRIM_MODE T4 T3 T2 T1 T0 D4 D3 D2 D1 D0 C4 C3 C2 C1 C0 DONE bx_ctrl_gates
.ends bx_ctrl_wrap

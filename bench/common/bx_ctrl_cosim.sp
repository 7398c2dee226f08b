.subckt bx_ctrl_wrap VDDC VSS CLKD RSTN CMP TRIM_MODE T4 T3 T2 T1 T0 D4 D3 D2 D1 D0 C4 C3 C2 C1 C0 DONE

* input load, and a logic 0 without supply
XIN0 clkd_a CLKD VDDC VSS sg13g2_buf_1
XIN1 rstn_a RSTN VDDC VSS sg13g2_buf_1
XIN2 cmp_a CMP VDDC VSS sg13g2_buf_1
XIN3 mode_a TRIM_MODE VDDC VSS sg13g2_buf_1
XIN4 t4_a T4 VDDC VSS sg13g2_buf_1
XIN5 t3_a T3 VDDC VSS sg13g2_buf_1
XIN6 t2_a T2 VDDC VSS sg13g2_buf_1
XIN7 t1_a T1 VDDC VSS sg13g2_buf_1
XIN8 t0_a T0 VDDC VSS sg13g2_buf_1

ASENSE [clkd_a rstn_a cmp_a mode_a t4_a t3_a t2_a t1_a t0_a]
+ [clkd_d rstn_d cmp_d mode_d t4_d t3_d t2_d t1_d t0_d] bx_ctrl_sense
* about one kit gate delay
.model bx_ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* pin order is msb first on both vectors of bx_ctrl_cosim
ACORE [clkd_d rstn_d cmp_d mode_d t4_d t3_d t2_d t1_d t0_d]
+ [d4_d d3_d d2_d d1_d d0_d c4_d c3_d c2_d c1_d c0_d done_d] bx_ctrl_core
.model bx_ctrl_core d_cosim simulation="$ROOT/build/logic/bx_ctrl_cosim.so" delay=200p

ADRIVE [d4_d d3_d d2_d d1_d d0_d c4_d c3_d c2_d c1_d c0_d done_d]
+ [d4_a d3_a d2_a d1_a d0_a c4_a c3_a c2_a c1_a c0_a done_a] bx_ctrl_drive
.model bx_ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* bridge outputs never drive an analog gate directly
XOUT0 D4 d4_a VDDC VSS sg13g2_buf_1
XOUT1 D3 d3_a VDDC VSS sg13g2_buf_1
XOUT2 D2 d2_a VDDC VSS sg13g2_buf_1
XOUT3 D1 d1_a VDDC VSS sg13g2_buf_1
XOUT4 D0 d0_a VDDC VSS sg13g2_buf_1
XOUT5 C4 c4_a VDDC VSS sg13g2_buf_1
XOUT6 C3 c3_a VDDC VSS sg13g2_buf_1
XOUT7 C2 c2_a VDDC VSS sg13g2_buf_1
XOUT8 C1 c1_a VDDC VSS sg13g2_buf_1
XOUT9 C0 c0_a VDDC VSS sg13g2_buf_1
XOUT10 DONE done_a VDDC VSS sg13g2_buf_1

.ends bx_ctrl_wrap

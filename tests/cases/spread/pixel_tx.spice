* test case: the counter's transfer devices of a flat extracted pixel, M_TX as X22
.subckt gated_counter_pixel SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
X3 xcnt_casn xcnt_gcas xcnt_int VSS sky130_fd_pr__nfet_01v8 ad=0.19965 pd=1.39 as=0.13035 ps=1.06 w=0.6 l=0.5
X12 xcnt_gtx xcnt_qx_b TX VDD sky130_fd_pr__pfet_01v8 ad=0.231 pd=1.94 as=0.231 ps=1.94 w=0.42 l=0.15
X21 xcnt_inc VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X22 xcnt_inc xcnt_gtx xcnt_casn VSS sky130_fd_pr__nfet_01v8 ad=0.36215 pd=1.965 as=0.19965 ps=1.39 w=0.42 l=0.8
.ends

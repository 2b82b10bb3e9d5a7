* 4.95 fF on INC, 9.9 % of a 50 fF C_INC
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC INC VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
C1 INC VSS 4f
C2 Q INC 0.95f
.ends

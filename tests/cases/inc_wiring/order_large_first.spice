* the larger capacitor with INC first
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC INC VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
C1 INC Q 3f
C2 TX INC 1f
.ends

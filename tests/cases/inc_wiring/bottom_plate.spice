* C_INC with its plates swapped
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC VSS INC sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
C1 INC VSS 1f
.ends

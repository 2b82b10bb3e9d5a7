* no net INC
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINT INT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5
C1 INT VSS 1f
C2 RST_INC Q 1f
.ends

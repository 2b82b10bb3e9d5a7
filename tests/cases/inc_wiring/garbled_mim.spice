* a MIM whose w is no number
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC INC VSS sky130_fd_pr__cap_mim_m3_1 w=4.8.5 l=4.85
C1 INC VSS 1f
.ends

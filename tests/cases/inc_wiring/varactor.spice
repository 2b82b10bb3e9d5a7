* a varactor on INC
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC INC VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
XVAR INC VSS sky130_fd_pr__cap_var_lvt w=1 l=1
C1 INC VSS 1f
.ends

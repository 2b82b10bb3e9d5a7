* two more kit MIMs on INC, 2 fF each
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC INC VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
XSTACK INC VSS sky130_fd_pr__cap_mim_m3_2 w=0.85 l=0.85
XCROSS INC INT sky130_fd_pr__cap_mim_m3_1 w=0.85 l=0.85
C1 INC VSS 1f
.ends

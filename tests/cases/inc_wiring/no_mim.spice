* INC without its MIM
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINT INT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5
XMPRE INC RST_INC_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C1 INC VSS 1f
.ends

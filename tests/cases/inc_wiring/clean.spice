* INC coupled in every suffix form, beside nets whose names hold inc
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
XCINC INC VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
XCINT INT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
XMPRE INC RST_INC_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMTX CASN GTX INC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
C1 INC VSS 1.2f
C2 VSS inc 300a
C3 INC GTX 0.0005p
C4 QX_B INC 2.5e-16
C5 INC INT 0.15e-15
C6 INC Q 80aF
C7 TX INC 0.00002pF
C8 INC CAS 1e-17 m=2
C9 RST_INC VSS 9f
C10 RST_INC_B Q 9f
C11 INT VSS 9f
C12 INC_B VDD 9f
.ends

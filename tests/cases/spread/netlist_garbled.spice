* charge_counter with a width that is no number
.subckt charge_counter A B VDD VSS
XMTX A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42x l=0.8
.ends

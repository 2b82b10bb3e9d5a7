* charge_counter with a transistor whose mismatch formula is not read
.subckt charge_counter A B VDD VSS
XMTX A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
XMLV A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8
.ends

* charge_counter as an extractor writes it: numbered devices, continuations, mult and parasitics
.subckt charge_counter A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2
+ w=0.42 l=0.8 mult=2
X1 A VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5
C0 A VSS 1.2f
.ends

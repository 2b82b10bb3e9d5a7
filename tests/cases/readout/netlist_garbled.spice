* INT's capacitors in the form signoff's extraction writes them
.subckt pixel_part COL VDD VSS
X0 xcnt_int VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 xcnt_int VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 xcnt_inc VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 xcnt_int VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=3
X4 xcnt_int SEL COL VSS sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.06 as=0.16 ps=1.59 w=0.42 l=0.5
Cw0 COL xcnt_int 1e-16
Cw1 VSS xcnt_int 2e-15
Cw2 xcnt_int xcnt_casn 3e-16x
Cw3 VDD COL 5e-16
.ends pixel_part

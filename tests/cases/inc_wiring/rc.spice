* INC in pieces, as Magic's rc extraction writes it
.subckt charge_counter RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS
X12 inc__label9xt4 VSS__label12xt23 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X24 inc__label9xt3 VSS__label12xt23 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X18 casn__label11xt1 gtx inc__label9xt2 VSS__label12xt6 sky130_fd_pr__nfet_01v8 ad=0.19965 pd=1.39 as=0.36215 ps=1.965 w=0.42 l=0.8
Rw17 inc inc__label9xn1 4.5005
Rw20 inc__label9xn1 inc__label9xt3 13.7411
Rw22 inc__label9xt3 inc__label9xt4 9.80263
Cw1 inc VSS 1.1e-15
Cw2 inc__label9xt3 VSS__label12xt23 6e-16
Cw3 CAS__label6xt0 inc__label9xn1 1.00375e-17
Cw4 gtx inc__label9xt2 3e-16
Cw5 inc__label9xt3 inc__label9xt4 5e-17
Cw6 rst_inc_b VSS 4e-16
Cw7 rst_inc_b__a_1_2n0 inc__label9xt4 2e-17
.ends

* one analog NMOS for tests/test_guard_check.py
.subckt case_nfet INT CASN GCAS VDD VSS
XM1 CASN GCAS INT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends

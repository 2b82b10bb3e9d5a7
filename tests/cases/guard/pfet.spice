* one analog PMOS for tests/test_guard_check.py
.subckt case_pfet INT CASN GCAS VDD VSS
XM1 CASN GCAS INT VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends

* charge_counter with no device that has mismatch
.subckt charge_counter A B VDD VSS
C0 A VSS 1.2f
.ends

* spad: behavioural SPAD for the benches, C_SPAD 20 fF, switches of 1 kOhm on and 1 GOhm off

* PHOTON and RESET are control levels of 0 to 1 V against VSS. The photon switch
* ties OUT to VDD with a 20 ps time constant, and OUT holds its charge until RESET.
.subckt spad OUT PHOTON RESET VDD VSS
Cspad OUT VSS 20f
Sphoton VDD OUT PHOTON VSS spad_switch
Sreset OUT VSS RESET VSS spad_switch
.model spad_switch sw vt=0.5 vh=0 ron=1k roff=1g
.ends

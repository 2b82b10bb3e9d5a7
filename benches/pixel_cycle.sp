* pixel cycle: the counter's cycle, the segment lines from a stand-in and one photon a cycle through the SPAD model

* SEG_OPEN and SEG_CLOSE stand in for the segment driver with linear edges of 250 ps
* from 10 % to 90 %, the slowest it may deliver, 300 ps apart at their 50 % points;
* OPEN returns at 6 ns and CLOSE 1 ns later, both low well before the next RST_INC
.include counter_cycle.sp
.include spad.sp

.param t_edge={250p/0.8} open_rise=2.2n close_rise=2.5n open_fall=6n close_fall=7n

* A photon 0.4 ns after SEG_OPEN's 50 % point. On the extracted pixel WIN opens
* 2.34 to 2.48 ns and closes 2.67 to 2.86 ns into the cycle, so the photon is 70 ps
* or more inside the window at every corner.
.param t_photon=2.6n

Vopen SEG_OPEN VSS pulse(0 {vdd} {open_rise - t_edge/2} {t_edge} {t_edge} {open_fall - open_rise - t_edge} {t_cycle})
Vclose SEG_CLOSE VSS pulse(0 {vdd} {close_rise - t_edge/2} {t_edge} {t_edge} {close_fall - close_rise - t_edge} {t_cycle})

* SPAD reset closed 0.3-1.3 ns, while RST_INC is high; q_on = 0 sends no photon
Xspad SPAD PHOTON SPAD_RESET VDD VSS spad
Vspad_reset SPAD_RESET VSS pulse(0 1 0.3n 1p 1p 1n {t_cycle})
Vphoton PHOTON VSS pulse(0 {q_on} {t_photon + dark*prime*prime_cycles*t_cycle} 1p 1p 0.5n {t_cycle})

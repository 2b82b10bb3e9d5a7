* pixel empty cycles: counted cycles from an INT level, then cycles in which the SPAD never fires
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/pixel_cycle.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
* q_on = 0 keeps the SPAD model's own photon switch open in every cycle.
.param v_gain = 0.36
.param int_start = 1.3
.param casn_start = 0.22
.param counted = 30
.param cycles = 20
.param max_step = 20p
.param q_on = 0

Xdut SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS gated_counter_pixel

* Photons at t_photon through a switch of our own, in the counted cycles only. Its off
* resistance is 1 TOhm so that it adds nothing to the SPAD model's leakage.
.param t_empty = {counted*t_cycle}
Vflash flash VSS pulse(0 1 {t_photon} 1p 1p 0.5n {t_cycle})
Bfire fire VSS v = v(flash) * u({t_empty} - time)
Sfire VDD SPAD fire VSS fire_switch
.model fire_switch sw vt=0.5 vh=0 ron=1k roff=1t

Vpar_cycle par_cycle 0 {t_cycle}
Vpar_stop par_stop 0 {(counted + cycles)*t_cycle + 2n}
Vpar_max par_max 0 {max_step}

* INT and CASN start from the initial condition and SEL stays low throughout. Priming
* through SEL, as counter_empty.sp does, kicks CASN about 45 mV down on the extracted
* pixel when SEL falls, and the first count after that was 2.8 steps at tt, so the
* counted cycles bring CASN to its counting level instead. The sampler and the SPAD
* output start low.
.ic v(xdut.xcnt.int) = {int_start} v(xdut.xcnt.casn) = {casn_start}
.ic v(xdut.q) = 0 v(xdut.qb) = {vdd} v(spad) = 0
* counter_empty.sp's tolerances, but gmin stays at its default of 1e-12 S: with gmin cut
* to 1e-15 S the operating point fails at fast_cold and the transient op that takes over
* ignores the .ic. The default draws a few pA through the junctions on INT (see
* counter_empty.sp), under 0.001 step a cycle.
.options reltol=1e-6 vntol=1e-7 abstol=1e-13

.control
* made before the first analysis so that they outlive its plot
let t_cycle = 0
let t_stop = 0
let t_max = 0
op
let t_cycle = v(par_cycle)
let t_stop = v(par_stop)
let t_max = v(par_max)
destroy all
print t_cycle
tran 50p $&t_stop 0 $&t_max
set numdgt=15
wrdata waves.txt v(xdut.xcnt.int) v(xdut.xcnt.casn) v(xdut.q)
.endc
.end

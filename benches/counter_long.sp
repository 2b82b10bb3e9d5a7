* counter long form: a frame from RST_INT, one count per cycle until INT has passed the bottom of the swing
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/counter_stimulus.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
.param v_gain = 0.5
.param overrun = 0.012
.param prime = 1

Xdut RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS charge_counter

* stop flag, positive once INT is overrun below the bottom
Bpast past 0 v = {vdd - swing - overrun} - v(xdut.int)
Vpar_cycle par_cycle 0 {t_cycle}
Vpar_prime par_prime 0 {prime_cycles}

* Frame start: CASN at VSS, as after a long idle, and INT held at VDD by RST_INT
* through the priming cycles.
.ic v(xdut.int) = {vdd} v(xdut.casn) = 0
.save v(xdut.int) v(past) v(par_cycle) v(par_prime)

* the short form's tolerances
.options reltol=1e-6 vntol=1e-7 abstol=1e-13

.control
* made before the first analysis so that they outlive its plot
let t_cycle = 0
let prime_cycles = 0
op
let t_cycle = v(par_cycle)
let prime_cycles = v(par_prime)
destroy all
print t_cycle
print prime_cycles
stop when v(past) > 0
tran 1n 30u 0 1n
set numdgt=15
wrdata int.txt v(xdut.int)
.endc
.end

* counter transfer: counted cycles from a given INT level, INT, INC and CASN written out
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/counter_stimulus.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
.param v_gain = 0.1
.param int_start = 1.3
.param cycles = 4

Xdut RST_INC Q CNT TX RST_INT V_GAIN V_CAS SEL COL VDD VSS charge_counter

Vpar_cycle par_cycle 0 {t_cycle}
Vpar_stop par_stop 0 {cycles*t_cycle + 1.5n}

.ic v(xdut.int) = {int_start}
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-18

.control
* made before the first analysis so that they outlive its plot
let t_cycle = 0
let t_stop = 0
op
let t_cycle = v(par_cycle)
let t_stop = v(par_stop)
destroy all
print t_cycle
tran 10p $&t_stop 0 20p
set numdgt=15
wrdata waves.txt v(xdut.int) v(xdut.inc) v(xdut.casn)
.endc
.end

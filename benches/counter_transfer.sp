* counter transfer: counted cycles from a given INT level, INT, INC and CASN written out
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/counter_stimulus.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
.param v_gain = 0.1
.param int_start = 1.3
.param cycles = 4

* The priming cycles count with INT held at int_start through the select gate from the
* column, SEL opens where RST_INT would fall, and the column then returns to mid-swing.
* RST_INT can hold INT only at VDD, and a frame reaches int_start with CASN left by counts
* at about that INT, which this gives without counting down from VDD. At the 10- and
* 30-step settings the gate restores only part of each count, so INT starts up to about
* 0.13 V below int_start; a count there sets CASN anew, so CASN still follows INT as in a
* frame.
Vhold hold VSS pulse({vdd} 0 {prime_cycles*t_cycle + 1n} 0.1n 0.1n 1 2)
Vcolumn column VSS pulse({int_start} {v_col} {prime_cycles*t_cycle + 1.5n} 0.1n 0.1n 1 2)
Xdut RST_INC Q CNT TX RST_INT V_GAIN CAS hold column VDD VSS charge_counter

Vpar_cycle par_cycle 0 {t_cycle}
Vpar_prime par_prime 0 {prime_cycles}
Vpar_stop par_stop 0 {(prime_cycles + cycles)*t_cycle + 2n}

* CASN from VSS, as after a long idle
.ic v(xdut.int) = {int_start} v(xdut.casn) = 0
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-18

.control
* made before the first analysis so that they outlive its plot
let t_cycle = 0
let prime_cycles = 0
let t_stop = 0
op
let t_cycle = v(par_cycle)
let prime_cycles = v(par_prime)
let t_stop = v(par_stop)
destroy all
print t_cycle
print prime_cycles
tran 10p $&t_stop 0 20p
set numdgt=15
wrdata waves.txt v(xdut.int) v(xdut.inc) v(xdut.casn)
.endc
.end

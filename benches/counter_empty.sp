* counter empty cycles: a primed frame, optional empty and counted cycles, then Q held low
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/counter_stimulus.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
.param v_gain = 0.5
.param int_start = 1.3
.param held = 1
.param idle = 0
.param counted = 0
.param cycles = 20
.param max_step = 20p
.param prime = {1 - held}

* held = 0 is a frame: RST_INT holds INT at VDD through the priming cycles. held = 1
* primes with INT held at int_start through the select gate from the column instead,
* since a frame reaches int_start with CASN left by counts at about that INT. Either way
* the column sits at mid-swing, as in the stimulus, once the priming is over.
Vhold hold VSS pulse({held*vdd} 0 {prime_cycles*t_cycle + 1n} 0.1n 0.1n 1 2)
Vcolumn column VSS pulse({held*int_start + (1 - held)*v_col} {v_col} {prime_cycles*t_cycle + 1.5n} 0.1n 0.1n 1 2)

* The pixel's Q is the stimulus's Q in the priming cycles and in the counted ones after
* `idle` empty cycles. Each window edge lies 1.5 ns into a cycle, where the stimulus's Q is low.
.param t_primed = {prime_cycles*t_cycle + 1.5n}
.param t_counts = {(prime_cycles + idle)*t_cycle + 1.5n}
.param t_empty = {(prime_cycles + idle + counted)*t_cycle + 1.5n}
Bq q_burst VSS v = v(Q) * (u({t_primed} - time) + u(time - {t_counts}) * u({t_empty} - time))
Xdut RST_INC q_burst CNT TX RST_INT V_GAIN CAS hold column VDD VSS charge_counter

Vpar_cycle par_cycle 0 {t_cycle}
Vpar_prime par_prime 0 {prime_cycles}
Vpar_stop par_stop 0 {(prime_cycles + idle + counted + cycles)*t_cycle + 2n}
Vpar_max par_max 0 {max_step}

* CASN from VSS, as after a long idle. A movement of 0.1 mV must be resolved on INT
* near 1.6 V, so reltol is far below the default. gmin is cut to 1e-15 S: the default
* 1e-12 S across each junction on INT draws 1.6 to 3.8 pA at tt, 0.3 to 0.8 uV a cycle,
* which over 1000 empty cycles is most of a fine step.
.ic v(xdut.int) = {int_start} v(xdut.casn) = 0
.options reltol=1e-6 vntol=1e-7 abstol=1e-13 gmin=1e-15

.control
* made before the first analysis so that they outlive its plot
let t_cycle = 0
let prime_cycles = 0
let t_stop = 0
let t_max = 0
op
let t_cycle = v(par_cycle)
let prime_cycles = v(par_prime)
let t_stop = v(par_stop)
let t_max = v(par_max)
destroy all
print t_cycle
print prime_cycles
tran 50p $&t_stop 0 $&t_max
set numdgt=15
wrdata waves.txt v(xdut.int) v(xdut.casn)
.endc
.end

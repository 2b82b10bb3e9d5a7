* counter empty cycles: Q held low after an optional burst of counted cycles
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/counter_stimulus.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
.param v_gain = 0.5
.param int_start = 1.3
.param counted = 0
.param cycles = 20

* The pixel's Q is the stimulus's Q for the counted cycles and low after them. The window
* closes 1.5 ns into the first empty cycle, when the stimulus's Q is already low.
Bq q_burst VSS v = v(Q) * u({counted*t_cycle + 1.5n} - time)
Xdut RST_INC q_burst CNT TX RST_INT V_GAIN V_CAS SEL COL VDD VSS charge_counter

Vpar_cycle par_cycle 0 {t_cycle}
Vpar_stop par_stop 0 {(counted + cycles)*t_cycle + 1.5n}

* A movement of 0.1 mV must be resolved on INT near 1.6 V, so reltol is far below the default.
.ic v(xdut.int) = {int_start}
.options reltol=1e-6 vntol=1e-7 abstol=1e-13

.control
* made before the first analysis so that they outlive its plot
let t_cycle = 0
let t_stop = 0
op
let t_cycle = v(par_cycle)
let t_stop = v(par_stop)
destroy all
print t_cycle
tran 50p $&t_stop 0 20p
set numdgt=15
wrdata waves.txt v(xdut.int) v(xdut.casn)
.endc
.end

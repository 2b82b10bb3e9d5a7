* counter long form: one count per cycle from INT at VDD until INT has passed the bottom of the swing
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/counter_stimulus.sp

* These follow the stimulus file's own .param line, so they take over from its defaults.
.param v_gain = 0.5
.param overrun = 0.012

Xdut RST_INC Q CNT TX RST_INT V_GAIN V_CAS SEL COL VDD VSS charge_counter

* stop flag, positive once INT is overrun below the bottom
Bpast past 0 v = {vdd - swing - overrun} - v(xdut.int)
Vpar_cycle par_cycle 0 {t_cycle}

* Frame start: INT at VDD and CASN left to the operating point, which is where it idles after RST_INT.
.ic v(xdut.int) = {vdd}
.save v(xdut.int) v(past) v(par_cycle)

* Reference for the short form, so reltol is a hundred times tighter than the bench's.
.options reltol=1e-6 vntol=1e-7 abstol=1e-13

.control
* made before the first analysis so that it outlives its plot
let t_cycle = 0
op
let t_cycle = v(par_cycle)
destroy all
print t_cycle
stop when v(past) > 0
tran 1n 30u 0 1n
set numdgt=15
wrdata int.txt v(xdut.int)
.endc
.end

* spread: step of one pixel at the 100-step and 1000-step settings, V_GAIN fixed at tt's calibration
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/pixel_cycle.sp
.include $ROOT/benches/spread_params.sp

Xdut SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS gated_counter_pixel

* levels the control script reads
.csparam gain_100={v_gain_100}
.csparam gain_1000={v_gain_1000}
.csparam cycle={t_cycle}
.csparam primed={prime_cycles}
.csparam supply={vdd}

* a frame starts with INT at VDD and CASN at VSS, as after a long idle, and the
* SPAD output low
.ic v(xdut.xcnt.int)={vdd} v(xdut.xcnt.casn)=0 v(spad)=0

* the short form's tolerances, which resolve 10 uV of a 1 mV step
.options reltol=1e-6 vntol=1e-7 abstol=1e-13
.options noinit

.control
set num_threads=1

* One frame per setting: its figure, V_GAIN, counts before the mean and counts
* in it. The 1000-step frame settles within about ten counts of the first read,
* as CASN settles to its counting level, so the step is the mean of counts 11 to 14.
set figures = ( step_mv step_1000_mv )
compose gains values $&gain_100 $&gain_1000
compose settled values 10 10
compose averaged values 4 4

* state, made before the first analysis so that it lives in the constants plot
let setting = 0
let vg = 0
let t_first = 0
let t_last = 0
let t_stop = 0
let step_mv = 0

* each frame: prime_cycles of RST_INT, then INT read 1.9 ns into each cycle
alterparam prime = 1
while setting < length(gains)
  let vg = gains[setting]
  let t_first = primed*cycle + 1.9e-9 + settled[setting]*cycle
  let t_last = t_first + averaged[setting]*cycle
  let t_stop = t_last + 0.1e-9
  alterparam v_gain = $&vg
  reset
  tran 20p $&t_stop 0 20p

  * meas keeps about seven digits, so INT is measured from VDD, and its
  * lines go to spread_meas.txt so that run.log holds no other "name = value"
  let dint = v(xdut.xcnt.int) - supply
  meas tran m_first find dint at=$&t_first > spread_meas.txt
  meas tran m_last find dint at=$&t_last > spread_meas.txt
  let step_mv = (m_first - m_last)/averaged[setting]*1e3
  let setting = setting + 1
  set figure = $figures[$&setting]
  echo "$figure = $&step_mv"
  destroy all
end
.endc
.end

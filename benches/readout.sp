* readout: INT preset, the counter idle, SEL joins INT to COL, read by the column charge amplifier stand-in
.include $ROOT/build/sky130/counter_params.sp

Xdut SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS gated_counter_pixel

* INT's preset, set by ravic.sizing.readout for each level
.param int_start = 1.3

* The column is held at mid-swing, so no level is more than half the swing
* from it. That keeps the charge to read and the select gate's settling short.
.param v_col = {vdd - swing/2}

* Column charge amplifier stand-in: gain, feedback capacitor, lumped column line.
* COL ends OUT's change divided by the gain away from V_COL, and the charge of that
* error stays on C_COL instead of C_F. At a gain of 1e6 it is under 1 % of a fine
* step's charge. C_F of 100 fF keeps OUT within 0.35 V of V_COL over the swing.
.param gain = 1e6
.param c_f = 100f
.param c_col = 1p

* Amplifier reset released at 1 ns, SEL edges of 0.1 ns, SEL high for t_read. At
* slow_hot INT settles on V_COL with a time constant of about 6 ns through the
* select gate, so 100 ns leaves far less than 0.1 fine step.
.param t_release = 1n
.param t_sel = 2n
.param t_edge = 0.1n
.param t_read = 100n
.param max_step = 50p

Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* counter idle: no arm, count, transfer or cascode pulse, INT not reset, no photon
Vrst_inc RST_INC VSS 0
Vcnt CNT VSS 0
Vtx TX VSS 0
Vcas CAS VSS 0
Vrst_int RST_INT VSS 0
Vgain V_GAIN VSS {v_gain_lo}
Vopen SEG_OPEN VSS 0
Vclose SEG_CLOSE VSS 0
Vspad SPAD VSS 0

* SEL rises 1 ns after the reset is released and is still high where the run ends
* and the read is taken
Vsel SEL VSS pulse(0 {vdd} {t_sel - t_edge/2} {t_edge} {t_edge} {2*t_read} {4*t_read})

* Column charge amplifier stand-in, a bench element and no part of the pixel.
* OUT moves by gain times COL's error from V_COL, referred to V_COL so that the
* reset leaves COL exactly at V_COL. The reset switch zeroes C_F until t_release.
Vref COLREF VSS {v_col}
Eamp OUT COLREF COLREF COL {gain}
Cf COL OUT {c_f}
Sreset COL OUT AMP_RESET VSS reset_switch
Vreset AMP_RESET VSS pulse(1 0 {t_release} 1p 1p {8*t_read} {16*t_read})
.model reset_switch sw vt=0.5 vh=0 ron=100 roff=1e15
Ccol COL VSS {c_col}

* INT at its level, Q low, INC at its precharged level and CASN where the counter
* bench starts it
.ic v(xdut.xcnt.int)={int_start} v(xdut.xcnt.casn)={v_cas - 0.6} v(xdut.xcnt.inc)={vdd}
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* levels the control script reads
.csparam v_col={v_col}
.csparam c_f={c_f}
.csparam int_start={int_start}
.csparam t_before={t_sel - t_edge}
.csparam t_end={t_sel + t_edge/2 + t_read}
.csparam t_max={max_step}

* A tenth of a fine step (0.1 mV) must be resolved on INT and about 1 % of one
* in OUT, so the tolerances are those of the counter bench. gmin stays at its
* default: with 1e-15 S the operating point at fast_cold failed over to ngspice's
* transient operating point, which lost INT's initial condition.
.options reltol=1e-6 vntol=1e-7 abstol=1e-13
.options noinit

.control
set num_threads=1
set numdgt=15
print v_col
print c_f
print int_start
print t_before
print t_end
tran 10p $&t_end 0 $&t_max
wrdata readout_waves.txt v(xdut.xcnt.int) v(out) v(col)
.endc
.end

* counter cycle: arm, gate, count, transfer; levels from build/<kit>/counter_params.sp

* q_on = 0 gives empty cycles (no photon sampled); prime = 1 starts a frame with
* prime_cycles cycles of RST_INT, which ends 1 ns into the first counted cycle, and
* dark = 1 leaves those priming cycles without a photon
.param v_gain={v_gain_lo} q_on=1 v_col={vdd - swing/2} prime=0 dark=0
.param t_cycle={(5 + tx_ns)*1n}

Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* arm 0.1-2.05 ns, gate to 2.95 ns, count 2.95-4.75 ns, transfer from 4.9 ns for tx_ns (50 % points)
Vrst_inc RST_INC VSS pulse(0 {vdd} 0.05n 0.1n 0.1n 1.85n {t_cycle})
Vcnt CNT VSS pulse(0 {vdd} 2.9n 0.1n 0.1n 1.75n {t_cycle})
Vtx TX VSS pulse(0 {v_tx} 4.85n 0.1n 0.1n {tx_ns*1n - 0.1n} {t_cycle})

* CAS rises after TX and falls 0.35 ns before it, so INT is cut off while M_TX still holds CASN
Vcas CAS VSS pulse(0 {v_cas} 5n 0.1n 0.1n {tx_ns*1n - 0.6n} {t_cycle})

* frame controls, column held at mid-swing
Vrst_int RST_INT VSS pulse({prime*vdd} 0 {prime_cycles*t_cycle + 1n} 0.1n 0.1n 1 2)
Vsel SEL VSS 0
Vcol COL VSS {v_col}

Vgain V_GAIN VSS {v_gain}

* charge_counter cycle with Q driven by the bench, for the counter alone
.include counter_cycle.sp

Vq Q VSS pulse(0 {q_on*vdd} {2.4n + dark*prime*prime_cycles*t_cycle} 0.1n 0.1n {t_cycle - 2.2n} {t_cycle})

* charge_counter cycle with Q driven by the bench, for the counter alone
.include counter_cycle.sp

* Q rises in the priming cycles of a dark frame too, since the pixel's sampler is set there
* whether or not a photon came
Vq Q VSS pulse(0 {q_on*vdd} 2.4n 0.1n 0.1n {t_cycle - 2.2n} {t_cycle})

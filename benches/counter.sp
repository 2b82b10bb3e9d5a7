* counter: the pixel's counter step, staircase and headroom, photons through the SPAD model and the sampler (short form)
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/pixel_cycle.sp

Xdut SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS gated_counter_pixel

* levels the control script reads from nodes
Vpar_swing par_swing 0 {swing}
Vpar_lo par_lo 0 {v_gain_lo}
Vpar_hi par_hi 0 {v_gain_hi}
Vpar_tx par_tx 0 {tx_ns}
Vpar_prime par_prime 0 {prime_cycles}
Vpar_cas par_cas 0 {v_cas}
Bpar_temp par_temp 0 v=temper

* every run starts from INT and CASN set here, and the SPAD output low, where
* its two 1 GOhm switches would otherwise hold it at mid-supply
.param int_start={vdd} casn_start={v_cas - 0.6}
.ic v(xdut.xcnt.int)={int_start} v(xdut.xcnt.casn)={casn_start} v(spad)=0

* A fine step is 1 mV on INT (40 aC on C_INT) and must be resolved to 10 uV,
* so the tolerances are tightened and the time step is capped at 20 ps.
* reltol=1e-4 with chgtol=1e-18 scattered the 1000-step levels at fast_cold
* from 998.9 to 1009.3 uV on the schematic. reltol=1e-6 with the default
* chgtol keeps them within 1.3 uV of the long form, and runs faster.
.options reltol=1e-6 vntol=1e-7 abstol=1e-13

* keep the log to the lines counter_post.py reads
.options noinit

.control
set num_threads=1

* state, made before the first analysis so that it lives in the constants plot
let supply = 0
let swing = 0
let v_lo = 0
let v_hi = 0
let temp_c = 0
let cycle = 0
let t_phase = 0
let h_phase = 0
let primed = 0
let mid = 0

let targets = vector(4)
let targets[0] = 10
let targets[1] = 30
let targets[2] = 100
let targets[3] = 1000
let cal_vg = vector(4)
let cal_step = vector(4)
let cal_casn = vector(4)
let cal_ok = vector(4)*0

* calibration trials: two brackets and at most twelve a target
let px = vector(50)*0
let py = vector(50)*0
let pc = vector(50)*0
let npoints = 0

let vg = 0
let int_ic = 0
let casn_ic = 0
let warm = 1
let t_0 = 0
let t_a = 0
let t_b = 0
let t_c = 0
let t_h = 0
let t_stop = 0
let r_start = 0
let r_step = 0
let r_casn = 0
let s_1 = 0
let s_2 = 0
let f_1 = 0
let f_2 = 0
let ratio = 0
let settling = 0
let correction = 0
let t_1 = 0
let retry = 0
let r_correction_uv = 0
let h_casn = 0
let h_inc = 0
let h_int = 0

let lo_step = 0
let lo_casn = 0
let hi_step = 0
let hi_casn = 0

let stage = 0
let job = 0
let done = 0
let k = 0
let t = 0
let iteration = 0
let ystar = 0
let y = 0
let best = 0
let xa = 0
let ya = 0
let xb = 0
let yb = 0
let have_a = 0
let have_b = 0
let x_min = -0.1
let x_max = 0

let setting = 0
let level = 0
let order = vector(11)
let order[0] = 5
let order[1] = 4
let order[2] = 3
let order[3] = 2
let order[4] = 1
let order[5] = 0
let order[6] = 6
let order[7] = 7
let order[8] = 8
let order[9] = 9
let order[10] = 10
let set_vg = vector(5)
let set_step = vector(5)
let set_casn = vector(5)
let set_ok = vector(5)*0

* warm-up counts before the measured one
let set_warm = vector(5)
let set_warm[0] = 1
let set_warm[1] = 1
let set_warm[2] = 4
let set_warm[3] = 6
let set_warm[4] = 6

* The middle level of each setting, the first measured, starts CASN low and
* counts this many times first. The held CASN gives or takes only what the
* cascode carries beyond the transfer's own charge, so where the step is small
* it settles over tens of counts; from below the cascode brings it up fastest.
let set_settle = vector(5)
let set_settle[0] = 2
let set_settle[1] = 2
let set_settle[2] = 20
let set_settle[3] = 40
let set_settle[4] = 60
let casn_low = 0
let mid_casn = 0
let chain_last = 0
let skip = 0
let x1 = 0
let y1 = 0
let x2 = 0
let y2 = 0
let target_n = 0
let tolerance = 0
let r_step_uv = 0

* frame start-up after the RST_INT cycles that set CASN
let frame_largest = 24
let dark_counts = 80
let framed = 0
let frame_counts = 0
let frame_phase = 1.9e-9
let frame_ns = 0
let t_end = 0
let frame_count = 0
let t_count = 0
let t_top = 0
let m_count = 0
let m_last = 0
let frame_uv = 0

* bench levels
op
let supply = v(vdd)
let swing = v(par_swing)
let v_lo = v(par_lo)
let v_hi = v(par_hi)
let temp_c = v(par_temp)
let cycle = (5 + v(par_tx))*1e-9
let primed = v(par_prime)

* INT is read where SEL reads it, 1.9 ns into the cycle after a transfer. CAS is
* low there and INC is precharged to VDD in every cycle, counted or not, so
* INC's wiring to INT couples the same charge into every reading.
let t_phase = cycle + frame_phase

* headroom at the end of a transfer, 50 ps before CAS starts to fall
let h_phase = (4.45 + v(par_tx))*1e-9
let mid = supply - swing/2
let x_max = supply - 0.2
let casn_ic = v(par_cas) - 0.6
let casn_low = v(par_cas) - 0.85
destroy all
echo "counter_corner $&temp_c $&supply $&swing"

* measured values go to counter_meas.txt so that run.log carries no raw
* "name = value" lines

while done = 0

  * A frame from its start at the 10-, 100- and 1000-step settings: CASN
  * starts at VSS, as after a long idle, RST_INT holds INT at VDD through
  * prime_cycles counted cycles that bring CASN to its counting level, and the
  * frame counts once a cycle from the read after RST_INT falls. The run stops
  * two counts past the bottom of the swing or at frame_largest counts, and
  * counter_post.py cuts it where the steps have settled. The last frame is the
  * 1000-step one again, with no photon in its priming cycles, and runs longer,
  * since a pixel whose CASN is primed off its counting level settles slowly.
  if stage = 3
    let framed = setting
    if setting = 4
      let framed = 3
    end
    if set_ok[framed] = 1
      if setting = 1
        set name = 10
      end
      if setting = 2
        set name = 100
      end
      if setting = 3
        set name = 1000
      end
      if setting = 4
        set name = dark
      end
      let vg = set_vg[framed]
      let frame_counts = floor(swing/set_step[framed]) + 3
      if frame_counts > frame_largest
        let frame_counts = frame_largest
      end
      if setting = 4
        let frame_counts = dark_counts
        alterparam dark = 1
      end
      let int_ic = supply
      let casn_ic = 0
      alterparam v_gain = $&vg
      alterparam prime = 1
      alterparam int_start = $&int_ic
      alterparam casn_start = $&casn_ic
      reset
      let t_top = primed*cycle + frame_phase
      let t_end = t_top + frame_counts*cycle
      let t_stop = t_end + 0.1e-9
      tran 20p $&t_stop 0 20p
      alterparam prime = 0
      alterparam dark = 0

      * meas keeps about seven digits, so INT is measured from int_ic
      let dint = v(xdut.xcnt.int) - int_ic
      meas tran m_f find dint at=$&t_top > counter_meas.txt
      let m_last = m_f
      let frame_ns = frame_phase*1e9
      echo "counter_frame $name $&vg $&casn_ic $&frame_ns $&frame_counts"
      let frame_count = 1
      while frame_count <= frame_counts
        let t_count = t_top + frame_count*cycle
        meas tran m_f find dint at=$&t_count > counter_meas.txt
        let m_count = m_f
        let frame_uv = (m_last - m_count)*1e6
        echo "counter_count $name $&frame_count $&frame_uv"
        let m_last = m_count
        let frame_count = frame_count + 1
      end
      destroy all
    end
    let setting = setting + 1
    if setting = 5
      let done = 1
    end
    continue
  end

  * One run: INT and CASN start from int_ic and casn_ic, warm counts settle CASN,
  * and the next count is measured from t_a to t_b at the same phase of the cycle.

  * pick the run
  if stage = 0
    let warm = 2
    if job = 0
      let vg = v_lo
      let int_ic = mid + 3.5*swing/10
    else
      let vg = v_hi
      let int_ic = mid + 3.5*swing/1000
    end
  end
  if stage = 1
    let ystar = ln(swing/targets[t])
    let warm = 2

    * where the step is small CASN follows V_GAIN slowly, so a trial counts longer
    if targets[t] > 30
      let warm = 20
    end
    let int_ic = mid + (warm + 1.5)*swing/targets[t]

    * bracket: the highest V_GAIN whose step is above the target and the
    * lowest above that whose step is below (the step falls with V_GAIN)
    let have_a = 0
    let have_b = 0
    let k = 0
    while k < npoints
      if py[k] > ystar
        if have_a = 0 | px[k] > xa
          let xa = px[k]
          let ya = py[k]
          let have_a = 1
        end
      end
      let k = k + 1
    end
    let k = 0
    while k < npoints
      if py[k] <= ystar & (have_a = 0 | px[k] > xa)
        if have_b = 0 | px[k] < xb
          let xb = px[k]
          let yb = py[k]
          let have_b = 1
        end
      end
      let k = k + 1
    end

    * secant through the last two trials, kept inside the bracket
    let x1 = px[npoints - 2]
    let y1 = py[npoints - 2]
    let x2 = px[npoints - 1]
    let y2 = py[npoints - 1]
    if iteration = 0 & have_a = 1 & have_b = 1
      let x1 = xa
      let y1 = ya
      let x2 = xb
      let y2 = yb
    end
    let vg = x2
    if y2 <> y1
      let vg = x1 + (ystar - y1)*(x2 - x1)/(y2 - y1)
    end
    if have_a = 1 & have_b = 1
      if vg <= xa | vg >= xb
        let vg = (xa + xb)/2
      end
    end
    if vg < x_min
      let vg = x_min
    end
    if vg > x_max
      let vg = x_max
    end

    * CASN starts where it ended in the trial closest in V_GAIN
    if retry = 0
      let best = 1e9
      let k = 0
      while k < npoints
        if abs(px[k] - vg) < best
          let best = abs(px[k] - vg)
          let casn_ic = pc[k]
        end
        let k = k + 1
      end
    end
  end
  if stage = 2
    let vg = set_vg[setting]
    let warm = set_warm[setting]
    if level = 5
      let warm = set_settle[setting]
    end
    let int_ic = supply - level*swing/10 + (warm + 1 + level/10)*set_step[setting]

    * the top level starts at VDD, as a frame does, not above it
    if int_ic > supply
      let int_ic = supply
    end

    * CASN from where the neighbouring level left it
    if retry = 0
      if level = 5
        let casn_ic = set_casn[setting]
        if set_settle[setting] > 2
          let casn_ic = casn_low
        end
      end
      if level = 4 | level = 6
        let casn_ic = mid_casn
      end
      if level <> 4 & level <> 5 & level <> 6
        let casn_ic = chain_last
      end
    end

    * Where the step is small CASN settles from above over many counts, and
    * near the bottom of the swing a CASN carried down from the level above
    * sits over INT and runs back into it. Below INT the cascode refills it
    * within a count, so CASN never starts above 50 mV under the level.
    if casn_ic > supply - level*swing/10 - 0.05
      let casn_ic = supply - level*swing/10 - 0.05
    end
  end

  * run and measure
  alterparam v_gain = $&vg
  alterparam int_start = $&int_ic
  alterparam casn_start = $&casn_ic
  reset
  let t_0 = (warm - 1)*cycle + t_phase
  let t_a = t_0 + cycle
  let t_b = t_a + cycle
  let t_1 = t_phase
  let t_c = t_a
  let t_h = (warm + 1)*cycle + h_phase
  let t_stop = t_b + 0.1e-9
  tran 20p $&t_stop 0 20p
  let dint = v(xdut.xcnt.int) - int_ic
  meas tran m_0 find dint at=$&t_0 > counter_meas.txt
  meas tran m_a find dint at=$&t_a > counter_meas.txt
  meas tran m_b find dint at=$&t_b > counter_meas.txt
  meas tran m_c0 find v(xdut.xcnt.casn) at=$&t_0 > counter_meas.txt
  meas tran m_ca find v(xdut.xcnt.casn) at=$&t_a > counter_meas.txt
  meas tran m_cb find v(xdut.xcnt.casn) at=$&t_b > counter_meas.txt
  meas tran m_c1 find v(xdut.xcnt.casn) at=$&t_1 > counter_meas.txt
  meas tran m_casn find v(xdut.xcnt.casn) at=$&t_c > counter_meas.txt
  meas tran m_hcasn find v(xdut.xcnt.casn) at=$&t_h > counter_meas.txt
  meas tran m_hinc find v(xdut.xcnt.inc) at=$&t_h > counter_meas.txt
  meas tran m_hint find v(xdut.xcnt.int) at=$&t_h > counter_meas.txt

  * CASN settles over several counts, roughly geometrically, and the step
  * settles with it. Where CASN still drifts, the rest of the step's approach
  * is extrapolated with the ratio of CASN's drift in the last two counts.
  * Near the bottom of the swing the cascode leaves saturation and CASN follows
  * INT down, which is part of the step and no settling, so there the step is
  * taken as measured. So is a coarse step: its transfer sets CASN anew every
  * count, and CASN's small drift there follows INT down the swing.
  let s_1 = m_0 - m_a
  let s_2 = m_a - m_b
  let f_1 = m_ca - m_c0
  let f_2 = m_cb - m_ca
  let correction = 0
  let ratio = 1
  if abs(f_1) > 1e-6
    let ratio = f_2/f_1
  end
  let settling = 0
  if abs(f_2) > 5e-6 & abs(f_2) > 0.02*s_2 & ratio > 0.05 & ratio < 0.95 & m_hint - m_hcasn > 0.15
    let settling = 1
    let correction = (s_1 - s_2)*ratio/(1 - ratio)
  end
  let r_start = int_ic + m_a
  let r_step = s_2 - correction
  let r_correction_uv = correction*1e6
  let y = -21
  if r_step > 1e-9
    let y = ln(r_step)
  end

  * The first count after the initial condition misses the Q and INC edges of
  * a previous cycle and leaves CASN off its settled value. The next run starts
  * CASN with this run's offset taken out and, where CASN still drifts, moved
  * on by the drift still to come.
  let r_casn = casn_ic + m_casn - m_c1
  if settling = 1
    let r_casn = r_casn + f_2*ratio/(1 - ratio)
  end
  let h_casn = m_hcasn
  let h_inc = m_hinc
  let h_int = m_hint
  destroy all

  * again from the CASN this run points to, where CASN was far from settled
  if retry < 3 & abs(r_correction_uv) > 20
    let retry = retry + 1
    let casn_ic = r_casn
    let f_2 = f_2*1e3
    echo "counter_retry $&vg $&r_start $&r_correction_uv $&f_2 $&ratio"
    continue
  end
  let retry = 0

  * book the result
  if stage = 0
    let px[npoints] = vg
    let py[npoints] = y
    let pc[npoints] = r_casn
    let npoints = npoints + 1
    let r_step_uv = r_step*1e6
    echo "counter_trial bracket $&vg $&r_step_uv"
    if job = 0
      let lo_step = r_step
      let lo_casn = r_casn
      let job = 1
    else
      let hi_step = r_step
      let hi_casn = r_casn
      let stage = 1
      let t = 0
      let iteration = 0
    end
    continue
  end
  if stage = 1
    let px[npoints] = vg
    let py[npoints] = y
    let pc[npoints] = r_casn
    let npoints = npoints + 1
    let iteration = iteration + 1
    let target_n = targets[t]
    let r_step_uv = r_step*1e6
    echo "counter_trial $&target_n $&vg $&r_step_uv"
    * The fine settings are found to 3 %, since a trial there carries some of
    * its neighbour's CASN; the staircases then measure the step they have.
    let tolerance = 0.01
    if target_n > 30
      let tolerance = 0.03
    end
    if abs(y - ystar) < tolerance
      let cal_vg[t] = vg
      let cal_step[t] = r_step
      let cal_casn[t] = r_casn
      let cal_ok[t] = 1
      let r_step_uv = r_step*1e6
      echo "counter_cal $&target_n $&vg $&r_step_uv"
      echo "v_gain_$&target_n = $&vg"
    end
    if cal_ok[t] = 1 | iteration >= 12
      let t = t + 1
      let iteration = 0
    end
    if t = 4
      let stage = 2
      let set_vg[0] = v_lo
      let set_step[0] = lo_step
      let set_casn[0] = lo_casn
      let set_ok[0] = 1
      let set_vg[1] = cal_vg[0]
      let set_step[1] = cal_step[0]
      let set_casn[1] = cal_casn[0]
      let set_ok[1] = cal_ok[0]
      let set_vg[2] = cal_vg[2]
      let set_step[2] = cal_step[2]
      let set_casn[2] = cal_casn[2]
      let set_ok[2] = cal_ok[2]
      let set_vg[3] = cal_vg[3]
      let set_step[3] = cal_step[3]
      let set_casn[3] = cal_casn[3]
      let set_ok[3] = cal_ok[3]
      let set_vg[4] = v_hi
      let set_step[4] = hi_step
      let set_casn[4] = hi_casn
      let set_ok[4] = 1
      let setting = 0
      let job = 0
      let level = order[0]
    end
    continue
  end

  * stage 2: one level of a staircase
  if setting = 0
    set name = lo
  end
  if setting = 1
    set name = 10
  end
  if setting = 2
    set name = 100
  end
  if setting = 3
    set name = 1000
  end
  if setting = 4
    set name = hi
  end
  let r_step_uv = r_step*1e6
  echo "counter_level $name $&level $&vg $&r_start $&r_step_uv $&h_casn $&h_inc $&h_int"
  echo "counter_drift $name $&level $&r_correction_uv"
  let chain_last = r_casn
  if level = 5
    let mid_casn = r_casn
  end
  let job = job + 1
  if job = 11
    let job = 0
    let setting = setting + 1
    let skip = 1
    while skip = 1
      let skip = 0
      if setting < 5
        if set_ok[setting] = 0
          let setting = setting + 1
          let skip = 1
        end
      end
    end
    if setting = 5
      let stage = 3
      let setting = 1
    end
  end
  let level = order[job]
end
.endc
.end

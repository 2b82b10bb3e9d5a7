* photon: SEG_OPEN and SEG_CLOSE from a stand-in of the segment driver, linear edges of 250 ps from 10 % to 90 % (the slowest it may deliver at the pixel), the window 300 ps from SEG_OPEN's 50 % point to SEG_CLOSE's
.include $ROOT/build/sky130/counter_params.sp
.include $ROOT/benches/spread_params.sp
.include $ROOT/benches/pixel_cycle.sp

Xdut SEG_OPEN SEG_CLOSE SPAD RST_INC_PIXEL CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS gated_counter_pixel

* bench state, changed by alterparam between runs
.param int_start={vdd} casn_start={v_cas - 0.6} preset=0

* preset = 1 keeps the first cycle's RST_INC from the pixel, so that Q set by
* the initial condition lasts through that cycle's count
Brst_inc RST_INC_PIXEL VSS v=time < {preset*t_cycle} ? 0 : v(RST_INC)

* Every run starts from here. Q and QB take the preset, INC its precharged
* level, and the SPAD output starts low, since its two 1 GOhm switches would
* otherwise hold it at mid-supply in the operating point.
.ic v(xdut.xcnt.int)={int_start} v(xdut.xcnt.casn)={casn_start} v(xdut.xcnt.inc)={vdd}
.ic v(xdut.q)={preset*vdd} v(xdut.qb)={(1 - preset)*vdd} v(spad)=0

* levels the control script reads
.csparam swing={swing}
.csparam cycle={t_cycle}
.csparam gain_10={v_gain_lo}
.csparam gain_1000={v_gain_1000}
.csparam casn_low={v_cas - 0.85}
.csparam open_rise={open_rise}
.csparam close_rise={close_rise}
.csparam open_fall={open_fall}
.csparam close_fall={close_fall}
Bpar_temp par_temp 0 v=temper

* the counter bench's tolerances, which resolve 1 % of a 1 mV step
.options reltol=1e-6 vntol=1e-7 abstol=1e-13
.options noinit

.control
set num_threads=1

* state, made before the first analysis so that it lives in the constants plot
let supply = 0
let temp_c = 0
let known = -1
let k = 0
let d_open = 0
let d_close = 0
let t_open = 0
let t_close = 0
let int_ic = 0
let int_warm = 0
let casn_ic = 0
let return_casn = 0
let setting = 0
let settings_run = 0
let vg = 0
let warm = 0
let steps = 0
let t_stop = 0
let t_read = 0
let t_align = 0
let t_warm = 0
let t_c = 0
let t_mid = 0
let tp = 0
let c_0 = 0
let c_1 = 0
let c_2 = 0
let ratio = 0
let arm_casn = 0
let inside_int = 0
let inside_casn = 0
let align_int = 0
let align_casn = 0
let int_preset = 0
let casn_preset = 0
let preset_end = 0
let pass = 0
let passes = 0
let align_uv = 0
let align_mv = 0
let residual_uv = 0
let start = 0
let full = 0
let figure = 0
let start_uv = 0
let end_uv = 0
let casn_mv = 0
let case = 0
let win_max = 0
let q_max = 0
let return_q = 0
let t_return = 0
let t_next = 0
let photon_times = vector(5)
let ends = vector(5)

* window generator delays of each corner: photon_vdd, photon_temp,
* photon_d_open_ps and photon_d_close_ps, and photon_settings, the number of
* settings run there (the 1000-step one only at the corners of the limits)
.include $ROOT/benches/photon_params.sp

* warm-up counts per setting
compose settings values 10 1000
compose gains values $&gain_10 $&gain_1000
compose warm_counts values 2 8
set cases = ( open_inside close_inside open_outside close_outside mid_inside )

op
let supply = v(vdd)
let temp_c = v(par_temp)
destroy all

* the corner's delays; any other corner voids the run
let k = 0
while k < length(photon_vdd)
  if abs(photon_vdd[k] - supply) < 1e-6 & abs(photon_temp[k] - temp_c) < 1e-3
    let known = k
  end
  let k = k + 1
end
if known < 0
  echo "Error: benches/photon_params.sp has no window generator delays for $&supply V and $&temp_c C"
  quit 1
end
let d_open = photon_d_open_ps[known]*1e-12
let d_close = photon_d_close_ps[known]*1e-12
let settings_run = photon_settings[known]
let t_open = open_rise + d_open
let t_close = close_rise + d_close
let photon_times[0] = t_open + 100e-12
let photon_times[1] = t_close - 100e-12
let photon_times[2] = t_open - 100e-12
let photon_times[3] = t_close + 100e-12
let photon_times[4] = (t_open + t_close)/2

* INT is read 1.9 ns into the measured cycle and into the next, where SEL
* reads it, and INT and CASN once more just before CNT falls
let int_ic = supply - 0.95*swing
let t_read = 1.9e-9
let t_align = 4.7e-9
let t_stop = cycle + t_read + 0.1e-9

* meas lines go to photon_meas.txt, so that run.log holds no "name = value"
* lines but the figures
while setting < settings_run
  let vg = gains[setting]
  let warm = warm_counts[setting]
  let steps = settings[setting]
  alterparam v_gain = $&vg

  * CASN at its counting level: warm counts with a photon in the middle of
  * the window, from CASN below that level and INT that many nominal steps
  * above the measured one. CASN is read 1.9 ns into a cycle, where Q is low,
  * and at the 1000-step setting approaches its level about geometrically, so
  * the rest of the way is extrapolated from its last three values. A 10-step
  * count sets CASN anew as INT falls a tenth of the swing, and at ss and -40 C
  * CASN still falls by a count's worth there, which such an extrapolation
  * takes volts below VSS, so the 10-step setting starts where its last count
  * left CASN. The measured runs start where RST_INC is still low, so the step
  * that RST_INC's wiring gives CASN in the first 1.9 ns is taken off.
  let int_warm = int_ic + warm*swing/steps
  let t_mid = (t_open + t_close)/2
  alterparam int_start = $&int_warm
  alterparam casn_start = $&casn_low
  alterparam preset = 0
  alterparam q_on = 1
  alterparam t_photon = $&t_mid
  reset
  let t_warm = warm*cycle + t_read + 0.05e-9
  tran 20p $&t_warm 0 20p
  meas tran m_c find v(xdut.xcnt.casn) at=$&t_read > photon_meas.txt
  let arm_casn = m_c - casn_low
  let t_c = (warm - 2)*cycle + t_read
  meas tran m_c find v(xdut.xcnt.casn) at=$&t_c > photon_meas.txt
  let c_0 = m_c
  let t_c = (warm - 1)*cycle + t_read
  meas tran m_c find v(xdut.xcnt.casn) at=$&t_c > photon_meas.txt
  let c_1 = m_c
  let t_c = warm*cycle + t_read
  meas tran m_c find v(xdut.xcnt.casn) at=$&t_c > photon_meas.txt
  let c_2 = m_c
  let casn_ic = c_2
  let ratio = 0
  if abs(c_1 - c_0) > 1e-6
    let ratio = (c_2 - c_1)/(c_1 - c_0)
  end
  if ratio > 0.05 & ratio < 0.95 & steps > 10
    let casn_ic = c_2 + (c_2 - c_1)*ratio/(1 - ratio)
  end
  let casn_ic = casn_ic - arm_casn
  if setting = 0
    let return_casn = casn_ic
  end
  let c_0 = c_0*1e3
  let c_1 = c_1*1e3
  let c_2 = c_2*1e3
  let casn_mv = casn_ic*1e3
  echo "photon_casn $&steps $&c_0 $&c_1 $&c_2 $&casn_mv"
  destroy all

  * one cycle for each photon, from the same INT and CASN
  alterparam int_start = $&int_ic
  alterparam casn_start = $&casn_ic
  let case = 0
  while case < 5
    let tp = photon_times[case]
    alterparam t_photon = $&tp
    reset
    tran 20p $&t_stop 0 20p
    let dint = v(xdut.xcnt.int) - int_ic
    meas tran m_start find dint at=$&t_read > photon_meas.txt
    let t_c = cycle + t_read
    meas tran m_end find dint at=$&t_c > photon_meas.txt
    let start = m_start
    let ends[case] = m_end
    if case = 0
      meas tran m_int find dint at=$&t_align > photon_meas.txt
      meas tran m_casn find v(xdut.xcnt.casn) at=$&t_align > photon_meas.txt
      meas tran m_q find v(xdut.q) at=$&t_align > photon_meas.txt
      let inside_int = m_int
      let inside_casn = m_casn
      let passes = 1
      if m_q > supply/2
        let passes = 2
      end
    end
    destroy all
    let case = case + 1
  end

  * Full step: Q preset, no photon. Q's wiring couples into INT and CASN, so
  * a preset Q must find them where a sampled photon's Q leaves them. A first
  * preset run from the photon cases' start is compared with the first inside
  * case once INC has been pulled down and before TX rises, where both are
  * isolated, and a second run starts from the difference. Where that case
  * set no Q, as with WIN stuck low, there is nothing to align to and the
  * first run stands. The step is taken from the photon cases' start read.
  alterparam preset = 1
  alterparam q_on = 0
  let align_int = 0
  let align_casn = 0
  let pass = 0
  while pass < passes
    let int_preset = int_ic + align_int
    let casn_preset = casn_ic + align_casn
    alterparam int_start = $&int_preset
    alterparam casn_start = $&casn_preset
    reset
    tran 20p $&t_stop 0 20p
    let dint = v(xdut.xcnt.int) - int_ic
    let t_c = cycle + t_read
    meas tran m_end find dint at=$&t_c > photon_meas.txt
    meas tran m_int find dint at=$&t_align > photon_meas.txt
    meas tran m_casn find v(xdut.xcnt.casn) at=$&t_align > photon_meas.txt
    let preset_end = m_end
    let residual_uv = (inside_int - m_int)*1e6
    let align_int = align_int + inside_int - m_int
    let align_casn = align_casn + inside_casn - m_casn
    destroy all
    let pass = pass + 1
  end
  let full = start - preset_end
  let align_uv = (int_preset - int_ic)*1e6
  let align_mv = (casn_preset - casn_ic)*1e3
  let start_uv = start*1e6
  let end_uv = preset_end*1e6
  echo "photon_preset $&steps $&align_uv $&align_mv $&residual_uv"
  echo "photon_int $&steps full $&start_uv $&end_uv"
  alterparam preset = 0
  alterparam q_on = 1
  if full <= 0
    echo "Error: the preset cycle at the setting of $&steps steps moved INT by $&full V"
    quit 1
  end

  let case = 0
  while case < 5
    let figure = (start - ends[case])/full
    let end_uv = ends[case]*1e6
    let case = case + 1
    set name = $cases[$&case]
    echo "photon_int $&steps $name $&start_uv $&end_uv"
    echo "$name = $&figure"
  end

  let setting = setting + 1
end

* A photon between the falling edges, in a cycle of its own: WIN and Q must
* stay low from the photon until the next RST_INC.
let t_return = (open_fall + d_open + close_fall + d_close)/2
let t_next = cycle + 0.1e-9
let vg = gains[0]
alterparam v_gain = $&vg
alterparam int_start = $&int_ic
alterparam casn_start = $&return_casn
alterparam preset = 0
alterparam q_on = 1
alterparam t_photon = $&t_return
reset
tran 20p $&t_next 0 20p
meas tran m_win max v(xdut.win) from=$&t_return to=$&t_next > photon_meas.txt
meas tran m_q max v(xdut.q) from=$&t_return to=$&t_next > photon_meas.txt
let win_max = m_win
let q_max = m_q
let return_q = 0
if win_max > supply/2 | q_max > supply/2
  let return_q = 1
end
echo "photon_return $&win_max $&q_max"
echo "return_q = $&return_q"
.endc
.end

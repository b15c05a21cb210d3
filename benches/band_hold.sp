Band hold over supply and temperature, after a band search at 0.70 V and 25 C
.include $ROOT/spice/ring_stage.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/edge_det.sp
.include $ROOT/spice/pulse_comb.sp
.include $ROOT/spice/outbuf.sp
.include $ROOT/spice/mult.sp
.include $ROOT/spice/div678.sp
.include $ROOT/spice/clockgen.sp
.include $ROOT/spice/phigen.sp
.include $ROOT/spice/dvvc.sp
.include $ROOT/spice/avg.sp
.include $ROOT/spice/equalizer.sp

.param band=0 tune=0.35

* Supply
* The control block moves vdd and the temperature of the whole die, so the
* ring, its loads, vmid and the band levels all follow one source.
Vsupply vdd 0 {vdd}

* Control
* vctrl is held at a fixed voltage. The equalizer is off, so every veq sits
* at vmid, where its common-mode loop holds the mean in lock.
Vctrl vctrl 0 {tune}
Vmid vmid 0 {vdd/2}
Veq_en eq_en 0 0
Vth1 th1 0 {vdd*(band>=1)}
Vth2 th2 0 {vdd*(band>=2)}
Vth3 th3 0 {vdd*(band>=3)}
Vth4 th4 0 {vdd*(band>=4)}
Vth5 th5 0 {vdd*(band>=5)}
Vth6 th6 0 {vdd*(band>=6)}
Vth7 th7 0 {vdd*(band>=7)}
Vsel nsel1 0 {vdd}
Vunsel nsel0 0 0

Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vctrl veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 vdd 0 ring

* Loads
Xmult ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 pulse0 pulse1 pulse2 pulse3 pulse4 clkout vdd 0 mult
Cspine clkout 0 {200f*cscale}
Xdivider ph0 nsel0 nsel1 fb vdd 0 div678
Xdummy1 ph1 vdd 0 div678_dummy
Xdummy2 ph2 vdd 0 div678_dummy
Xdummy3 ph3 vdd 0 div678_dummy
Xdummy4 ph4 vdd 0 div678_dummy
Xdummy5 ph5 vdd 0 div678_dummy
Xdummy6 ph6 vdd 0 div678_dummy
Xdummy7 ph7 vdd 0 div678_dummy
Xdummy8 ph8 vdd 0 div678_dummy
Xdummy9 ph9 vdd 0 div678_dummy
Xequalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd 0 equalizer

Cw_ph0 ph0 0 {cwire}
Cw_ph1 ph1 0 {cwire}
Cw_ph2 ph2 0 {cwire}
Cw_ph3 ph3 0 {cwire}
Cw_ph4 ph4 0 {cwire}
Cw_ph5 ph5 0 {cwire}
Cw_ph6 ph6 0 {cwire}
Cw_ph7 ph7 0 {cwire}
Cw_ph8 ph8 0 {cwire}
Cw_ph9 ph9 0 {cwire}
Cw_pulse0 pulse0 0 {cwire}
Cw_pulse1 pulse1 0 {cwire}
Cw_pulse2 pulse2 0 {cwire}
Cw_pulse3 pulse3 0 {cwire}
Cw_pulse4 pulse4 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_veq0 veq0 0 {cwire}
Cw_veq1 veq1 0 {cwire}
Cw_veq2 veq2 0 {cwire}
Cw_veq3 veq3 0 {cwire}
Cw_veq4 veq4 0 {cwire}

* Kick
* As in the ring bench, every run starts from these node voltages with uic,
* because the tied-off dummies leave the operating point singular at -40 C.
.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0 v(ph2)=0 v(ph7)={vdd}
.ic v(veq0)={vdd/2} v(veq1)={vdd/2} v(veq2)={vdd/2} v(veq3)={vdd/2} v(veq4)={vdd/2}
.ic v(xring.xstage0.eq_gate)={vdd/2} v(xring.xstage1.eq_gate)={vdd/2} v(xring.xstage2.eq_gate)={vdd/2}
.ic v(xring.xstage3.eq_gate)={vdd/2} v(xring.xstage4.eq_gate)={vdd/2}

* Solver
* A tight chgtol keeps the small detector nodes under truncation-error
* control, which the ring bench needs with these loads.
.options klu chgtol=1e-19

.control

* Counted cycles
* The veq nodes are pulled some 30 mV below vmid as the ring starts and take
* about ten cycles to return, which leaves the third cycle 1 to 3% slow. The
* period is therefore taken over cycles 12 to 14, within 0.1% of cycles 20
* to 22.
set first_rise = 12
set last_rise = 14
let counted = $last_rise - $first_rise

* Conditions A to E
* The negative temperatures are bracketed, because compose reads 125 -40 as
* one subtraction.
compose supply values 0.7 0.665 0.735 0.665 0.735
compose temperature values 25 125 (-40) (-40) 125
compose target_mhz values 750 875 1000
let target_low = 750
let target_high = 1000

* Results
let centre_mhz = vector(8)*0
let low_mhz = vector(40)*0
let high_mhz = vector(40)*0
let drift_mhz = vector(5)*0
let drift_ratio = vector(5)*0 + 1
let chosen = vector(3)*0
let used = vector(8)*0

* Run queue
* Kind 0 is a band centre at A (vctrl at vdd/2), kind 1 and 2 the low and
* high window ends of a chosen band, kind 3 the drift point at 0.35 V. The
* search starts at band 3 and queues one band at a time until every target
* lies between two measured centres. The first run has no history, so its
* period guess covers band 3 of a slow die.
let job_band = vector(64)*0
let job_condition = vector(64)*0
let job_kind = vector(64)*0
let job_guess = vector(64)*0
let job_band[0] = 3
let job_guess[0] = 1.8e-9
let job = 0
let jobs = 1
let lowest = 3
let highest = 3
let failed = 0

while job lt jobs
  let band_now = job_band[job]
  let condition = job_condition[job]
  let kind = job_kind[job]
  let vdd_now = supply[condition]
  let temp_now = temperature[condition]
  let half = vdd_now/2
  let tune_now = 0.35
  let period_guess = job_guess[job]
  if kind eq 0
    let tune_now = vdd_now/2
  end

  * Window ends are guessed from the band centre and the drift already
  * measured at that condition, with some 10% to spare.
  if kind eq 1
    let tune_now = 0.2
    let period_guess = 1.28e-6/(centre_mhz[band_now]*drift_ratio[condition])
  end
  if kind eq 2
    let tune_now = vdd_now - 0.2
    let period_guess = 0.95e-6/(centre_mhz[band_now]*drift_ratio[condition])
  end
  alterparam band = $&band_now
  alterparam vdd = $&vdd_now
  alterparam tune = $&tune_now

  * Step and stop
  * A run that stops early is repeated with a finer step. One that ends
  * before its counted edges is repeated with a stop sized from the early
  * cycles it did show.
  let stop_time = period_guess*($last_rise + 0.3)
  let step_limit = period_guess/60
  if step_limit gt 4e-12
    let step_limit = 4e-12
  end
  let attempt = 0
  let run_ok = 0
  while run_ok eq 0 and attempt lt 4
    reset
    option temp = $&temp_now
    tran $&step_limit $&stop_time 0 $&step_limit uic
    let edge_early = 0
    let edge_next = 0
    let edge_first = 0
    let edge_last = 0
    let early_period = 0
    let period = 0
    let check = 0
    let reached = time[length(time)-1] gt 0.999*stop_time
    if reached
      meas tran edge_early when v(ph0)=$&half rise=2 > /dev/null
      meas tran edge_next when v(ph0)=$&half rise=3 > /dev/null
      if edge_next gt edge_early and edge_early gt 0
        let early_period = edge_next - edge_early

        * The early cycles are the slowest, so this estimate of the last
        * counted edge is late, and a measure is never asked for an edge
        * that the run does not hold.
        if edge_early + ($last_rise - 2)*early_period lt time[length(time)-1]
          meas tran edge_first when v(ph0)=$&half rise=$first_rise > /dev/null
          meas tran edge_last when v(ph0)=$&half rise=$last_rise > /dev/null
          let check = (edge_last gt edge_first) and (edge_first gt edge_next)
          if check
            let period = (edge_last - edge_first)/counted
          end
        end
      end
    end
    set check = $&check
    set reached = $&reached
    set period = $&period
    set early_period = $&early_period
    destroy all
    setplot const
    let run_ok = $check
    let attempt = attempt + 1
    if $reached
      let stop_time = 1.5*stop_time
      if $early_period gt 0
        let stop_time = 1.1*$early_period*($last_rise + 0.3)
      end
    else
      let step_limit = 0.6*step_limit
    end
  end

  if run_ok eq 0
    let failed = failed + 1
    echo "Error: band $&band_now, condition $&condition, vctrl $&tune_now did not reach its counted cycles"
    break
  end
  let mhz = 1e-6/$period

  * File the result
  if kind eq 1
    let low_mhz[5*band_now + condition] = mhz
  end
  if kind eq 2
    let high_mhz[5*band_now + condition] = mhz
  end
  if kind eq 3
    let drift_mhz[condition] = mhz
    let drift_ratio[condition] = mhz/centre_mhz[band_now]
  end

  if kind eq 0
    let centre_mhz[band_now] = mhz
    if band_now lt lowest
      let lowest = band_now
    end
    if band_now gt highest
      let highest = band_now
    end

    * Next band of the search
    let next = -1
    if centre_mhz[lowest] lt target_high and lowest gt 0
      let next = lowest - 1
      let next_guess = 1e-6/centre_mhz[lowest]/1.1
    else
      if centre_mhz[highest] gt target_low and highest lt 7
        let next = highest + 1
        let next_guess = 1.3e-6/centre_mhz[highest]
      end
    end
    if next ge 0
      let job_band[jobs] = next
      let job_condition[jobs] = 0
      let job_kind[jobs] = 0
      let job_guess[jobs] = next_guess
      let jobs = jobs + 1
    else

      * Band choice
      * Like the search, each target takes the band whose centre count lies
      * nearest to it.
      foreach i 0 1 2
        let best = lowest
        let k = lowest
        while k le highest
          if abs(centre_mhz[k] - target_mhz[$i]) lt abs(centre_mhz[best] - target_mhz[$i])
            let best = k
          end
          let k = k + 1
        end
        let chosen[$i] = best
        let used[best] = 1
      end

      * Drift points, then window ends
      let drift_band = chosen[1]
      foreach c 1 2 3 4
        let job_band[jobs] = drift_band
        let job_condition[jobs] = $c
        let job_kind[jobs] = 3
        let job_guess[jobs] = 1.15e-6/centre_mhz[drift_band]
        let jobs = jobs + 1
      end
      foreach k 0 1 2 3 4 5 6 7
        if used[$k]
          foreach c 0 1 2 3 4
            let job_band[jobs] = $k
            let job_condition[jobs] = $c
            let job_kind[jobs] = 1
            let job_band[jobs+1] = $k
            let job_condition[jobs+1] = $c
            let job_kind[jobs+1] = 2
            let jobs = jobs + 2
          end
        end
      end
    end
  end
  let job = job + 1
end

* Margins
* A margin is the room from the target to the nearer window end of its band,
* as a share of the target. Below zero the target lies outside the band.
if failed eq 0
  let hold_pct = vector(15)*0
  let hold_margin = 100
  foreach i 0 1 2
    let k = chosen[$i]
    let target = target_mhz[$i]
    foreach c 0 1 2 3 4
      let room = high_mhz[5*k + $c] - target
      if target - low_mhz[5*k + $c] lt room
        let room = target - low_mhz[5*k + $c]
      end
      let hold_pct[5*$i + $c] = 100*room/target
      if hold_pct[5*$i + $c] lt hold_margin
        let hold_margin = hold_pct[5*$i + $c]
      end
    end
  end

  * Figures
  foreach n 6 7 8
    let i = $n - 6
    let value = chosen[i]
    echo "band_{$n} = $&value"
    let value = hold_pct[5*i]
    echo "hold_{$n}A_pct = $&value"
    let value = hold_pct[5*i + 1]
    echo "hold_{$n}B_pct = $&value"
    let value = hold_pct[5*i + 2]
    echo "hold_{$n}C_pct = $&value"
    let value = hold_pct[5*i + 3]
    echo "hold_{$n}D_pct = $&value"
    let value = hold_pct[5*i + 4]
    echo "hold_{$n}E_pct = $&value"
  end
  echo "hold_margin_pct = $&hold_margin"

  foreach k 0 1 2 3 4 5 6 7
    if used[$k]
      let value = centre_mhz[$k]
      echo "f{$k}_centre_mhz = $&value"
      let value = low_mhz[5*$k]
      echo "f{$k}A_lo_mhz = $&value"
      let value = high_mhz[5*$k]
      echo "f{$k}A_hi_mhz = $&value"
      let value = low_mhz[5*$k + 1]
      echo "f{$k}B_lo_mhz = $&value"
      let value = high_mhz[5*$k + 1]
      echo "f{$k}B_hi_mhz = $&value"
      let value = low_mhz[5*$k + 2]
      echo "f{$k}C_lo_mhz = $&value"
      let value = high_mhz[5*$k + 2]
      echo "f{$k}C_hi_mhz = $&value"
      let value = low_mhz[5*$k + 3]
      echo "f{$k}D_lo_mhz = $&value"
      let value = high_mhz[5*$k + 3]
      echo "f{$k}D_hi_mhz = $&value"
      let value = low_mhz[5*$k + 4]
      echo "f{$k}E_lo_mhz = $&value"
      let value = high_mhz[5*$k + 4]
      echo "f{$k}E_hi_mhz = $&value"
    end
  end

  * Drift at vctrl 0.35 V
  * At A this point is the band centre from the search.
  let reference = centre_mhz[drift_band]
  echo "drift_band = $&drift_band"
  let value = 100*(drift_mhz[1]/reference - 1)
  echo "drift_B_pct = $&value"
  let value = 100*(drift_mhz[2]/reference - 1)
  echo "drift_C_pct = $&value"
  let value = 100*(drift_mhz[3]/reference - 1)
  echo "drift_D_pct = $&value"
  let value = 100*(drift_mhz[4]/reference - 1)
  echo "drift_E_pct = $&value"
end
.endc
.end

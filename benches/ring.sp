Ring tuning range over every band, with the ring's real loads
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

.param band=0 top=0
.csparam supply={vdd}

* Supplies
* The ring has a supply of its own, so that its power is read alone
Vring ring_vdd 0 {vdd}
Vload vdd 0 {vdd}

* Control
* The window runs from 0.2 V to 0.2 V below the supply. The equalizer is
* held off, as during the band search, so that it holds every veq at vmid.
Vctrl vctrl 0 {0.2+top*(vdd-0.4)}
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

Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vctrl veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 ring_vdd 0 ring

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
* Alternate phases start at opposite rails. The runs skip the operating
* point (uic), because at ff the tied-off dummy devices leave it singular,
* so the veq nodes and the stages' veq filters start at vmid by hand.
.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0 v(ph2)=0 v(ph7)={vdd}
.ic v(veq0)={vdd/2} v(veq1)={vdd/2} v(veq2)={vdd/2} v(veq3)={vdd/2} v(veq4)={vdd/2}
.ic v(xring.xstage0.eq_gate)={vdd/2} v(xring.xstage1.eq_gate)={vdd/2} v(xring.xstage2.eq_gate)={vdd/2}
.ic v(xring.xstage3.eq_gate)={vdd/2} v(xring.xstage4.eq_gate)={vdd/2}

* Solver
* The default charge tolerance leaves the small logic nodes of the loads
* without truncation-error control, so the step can jump across a detector
* edge, after which the transient stops with a timestep too small. A tight
* chgtol puts those nodes back under control.
.options klu chgtol=1e-19

.control
* Counted cycles
* The ring and its loads start from rest (uic), and the first few cycles
* run up to 2% slow, so the period is timed over cycles 6 to 9.
set first_rise = 6
set last_rise = 9
let low_end = 0.2
let high_end = supply - 0.2
let half = supply/2
let low_mhz = vector(8)*0
let high_mhz = vector(8)*0
let failed = 0
let counted = $last_rise - $first_rise

* Run order and stop time
* Each run is sized from the runs before it, so that it stops just after
* the counted cycle. The first run has no history and gets a long stop.
let period_guess = 1.2e-9
let band_ratio = 1.25
let window_ratio = 1.35
foreach k 0 1 2 3 4 5 6 7
  foreach t 0 1
    alterparam band = $k
    alterparam top = $t
    if $t eq 0
      if $k gt 0
        let period_guess = period_low*band_ratio
      end
    else
      let period_guess = period_low/window_ratio
    end
    let stop_time = period_guess*($last_rise + 0.3)
    if $k eq 0 and $t eq 0
      let stop_time = period_guess*($last_rise + 3)
    end

    * Step
    * The step is held at 4 ps or less, and a run that still stops early is
    * repeated with a finer step.
    let step_limit = period_guess/60
    if step_limit gt 4e-12
      let step_limit = 4e-12
    end
    let attempt = 0
    let run_ok = 0
    while run_ok eq 0 and attempt lt 3
      reset
      tran $&step_limit $&stop_time 0 $&step_limit uic
      let edge_first = 0
      let edge_last = 0
      let ring_current = 0
      let order_ok = 1
      let check = 0
      let reached = 0
      let reached = time[length(time)-1] gt 0.999*stop_time
      if reached
        meas tran edge_first when v(ph0)=half rise=$first_rise > /dev/null
        meas tran edge_last when v(ph0)=half rise=$last_rise > /dev/null
        let check = (edge_last gt edge_first) and (edge_first gt 0)
        if check and $k eq 0 and $t eq 1
          meas tran ring_current avg i(Vring) from=$&edge_first to=$&edge_last > /dev/null
          let previous = edge_first
          foreach p 1 2 3 4 5 6 7 8 9
            let phase_edge = 0
            meas tran phase_edge when v(ph$p)=half rise=1 td=$&previous > /dev/null
            let order_ok = order_ok and (phase_edge gt previous) and (phase_edge lt edge_last)
            let previous = phase_edge
          end
        end
      end
      set check = $&check
      set edge_first = $&edge_first
      set edge_last = $&edge_last
      set ring_current = $&ring_current
      set order_ok = $&order_ok
      destroy all
      setplot const
      let run_ok = $check
      let attempt = attempt + 1
      let step_limit = 0.6*step_limit
    end

    if run_ok
      let period = ($edge_last - $edge_first)/counted
      if $t eq 0
        let low_mhz[$k] = 1e-6/period
        if $k gt 0
          let band_ratio = period/period_low
        end
        let period_low = period
      else
        let high_mhz[$k] = 1e-6/period
        let window_ratio = period_low/period
      end
      if $k eq 0 and $t eq 1
        let ring_power = -$ring_current*supply*1e3
        if $order_ok eq 0
          let failed = failed + 1
          echo "Error: the phases do not rise in the order ph0 to ph9"
        end
      end
    else
      let failed = failed + 1
      echo "Error: band $k run $t did not reach its counted cycles"
    end
  end
end

* Figures
if failed eq 0
  let overlap = 100
  foreach k 0 1 2 3 4 5 6
    let range_fast = high_mhz[$k] - low_mhz[$k]
    let range_slow = high_mhz[$k+1] - low_mhz[$k+1]
    let range_wide = range_fast
    if range_slow gt range_fast
      let range_wide = range_slow
    end
    let share = 100*(high_mhz[$k+1] - low_mhz[$k])/range_wide
    if share lt overlap
      let overlap = share
    end
  end
  let fmin = low_mhz[7]
  let fmax = high_mhz[0]
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
  echo "overlap_pct = $&overlap"
  foreach k 0 1 2 3 4 5 6 7
    let low = low_mhz[$k]
    let high = high_mhz[$k]
    let kv = (high - low)/(high_end - low_end)
    echo "f{$k}_lo_mhz = $&low"
    echo "f{$k}_hi_mhz = $&high"
    echo "kv{$k}_mhz_per_v = $&kv"
  end
  echo "ring_power_mw = $&ring_power"
end
.endc
.end

Equalizer on the ring at 1 GHz: output period spread with one stage slowed, equalizer off and on
.include $ROOT/spice/ring_stage.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/edge_det.sp
.include $ROOT/spice/pulse_comb.sp
.include $ROOT/spice/outbuf.sp
.include $ROOT/spice/mult.sp
.include $ROOT/spice/div678.sp
.include $ROOT/spice/clockgen.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/dvvc.sp
.include $ROOT/spice/avg.sp
.include $ROOT/spice/phigen.sp
.include $ROOT/spice/equalizer.sp

* enable: 0 keeps the equalizer off for the whole run, 1 turns it on at
* enable_time. cpush slows one stage. rail, when not 0, starts every DVVC
* integrator output at that voltage (0.1 or 0.6) just after the enable.
.param enable=0 enable_time=40n cpush=200f rail=0
.param force={rail > 0 ? enable : 0}
.csparam supply={vdd}
.csparam rail_start={rail}

Vsupply vdd 0 {vdd}

* Control
* Band 3 holds 1 GHz near the middle of the control window.
Vctrl vctrl 0 0.41
Vth1 th1 0 {vdd}
Vth2 th2 0 {vdd}
Vth3 th3 0 {vdd}
Vth4 th4 0 0
Vth5 th5 0 0
Vth6 th6 0 0
Vth7 th7 0 0
Vsel1 nsel1 0 {vdd}
Vsel0 nsel0 0 0
Ven eq_en_source 0 PWL(0 0 {enable_time} 0 {enable_time+20p} {enable*vdd})
Ren eq_en_source eq_en {1k*rscale}

* Ring and its loads
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vctrl vmid veq0 veq1 veq2 veq3 veq4 th1 th2 th3 th4 th5 th6 th7 vdd 0 ring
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

* Slowed stage
Cpush ph3 0 {cpush*cscale}

* Equalizer, with vmid from the bias block
Xbias ibcp ibamp vmid vdd 0 bias
Xequalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd 0 equalizer

* Rail start
* For the first 2 ns after the enable, every level is tied to the rail
* voltage and every sum_y to its own sum_x, so each integrator leaves with
* its output at the rail and its input where the amplifier carries its load
* current.
Vforce force_control 0 PWL(0 0 {enable_time} 0 {enable_time+20p} {force} {enable_time+2n} {force} {enable_time+2.02n} 0)
Vrail rail_level 0 {rail}
.model force_switch sw vt=0.5 vh=0 ron=100 roff=1e12
Slevel0 xequalizer.level0 rail_level force_control 0 force_switch
Slevel1 xequalizer.level1 rail_level force_control 0 force_switch
Slevel2 xequalizer.level2 rail_level force_control 0 force_switch
Slevel3 xequalizer.level3 rail_level force_control 0 force_switch
Slevel4 xequalizer.level4 rail_level force_control 0 force_switch
Ssum0 xequalizer.xdvvc0.sum_y xequalizer.xdvvc0.sum_x force_control 0 force_switch
Ssum1 xequalizer.xdvvc1.sum_y xequalizer.xdvvc1.sum_x force_control 0 force_switch
Ssum2 xequalizer.xdvvc2.sum_y xequalizer.xdvvc2.sum_x force_control 0 force_switch
Ssum3 xequalizer.xdvvc3.sum_y xequalizer.xdvvc3.sum_x force_control 0 force_switch
Ssum4 xequalizer.xdvvc4.sum_y xequalizer.xdvvc4.sum_x force_control 0 force_switch

* Pump inputs seen by the bias block
.subckt bias_load in vdd
Ndiode in in vdd vdd pmos_lvt nfin=2
.ends bias_load
Xload_cp ibcp vdd bias_load
Xload_amp ibamp vdd bias_load
* The PFD input on fb
Cfb fb 0 {0.3f*cscale}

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
Cw_vmid vmid 0 {cwire}
Cw_eq_en eq_en 0 {cwire}
Cw_ibcp ibcp 0 {cwire}
Cw_ibamp ibamp 0 {cwire}

* Start
* Alternate phases start at opposite rails. veq, the stage filters and the
* bias reference start at vmid, and every window latch starts closed,
* because none of these has a DC path.
.ic v(ph0)=0 v(ph5)={vdd} v(ph6)={vdd} v(ph1)=0 v(ph2)=0 v(ph7)={vdd}
.ic v(veq0)={vdd/2} v(veq1)={vdd/2} v(veq2)={vdd/2} v(veq3)={vdd/2} v(veq4)={vdd/2} v(vmid)={vdd/2}
.ic v(xring.xstage0.eq_gate)={vdd/2} v(xring.xstage1.eq_gate)={vdd/2} v(xring.xstage2.eq_gate)={vdd/2}
.ic v(xring.xstage3.eq_gate)={vdd/2} v(xring.xstage4.eq_gate)={vdd/2}
.ic v(xequalizer.window_b0)={vdd} v(xequalizer.window_b1)={vdd} v(xequalizer.window_b2)={vdd}
.ic v(xequalizer.window_b3)={vdd} v(xequalizer.window_b4)={vdd}
.options klu chgtol=1e-19
.save v(clkout) v(ph0) v(veq0) v(veq1) v(veq2) v(veq3) v(veq4) v(eq_en) v(vmid) v(xequalizer.trim)
.save v(xequalizer.level0) v(xequalizer.level1) v(xequalizer.level2) v(xequalizer.level3) v(xequalizer.level4)

.control
let half = supply/2
let updates = 64
let update_time = 8e-9
let settle_time = 40e-9
let failed = 0

* Period spread
* The 21 output rising edges after window_start give four ring cycles of
* the five output periods. The window is sized from the ring period, so the
* bench also runs at corners where the fixed vctrl puts the ring far from
* 1 GHz (down to 560 MHz). Each period is averaged over its four cycles.
* The spread is the peak-to-peak of the five averages.
let spread_off = 0
let spread_on = 0
let spread_half = 0
let mhz_off = 0
let mhz_on = 0
let veq_shift = 0
let kick = 0
let level_mean = 0
let level_spread = 0
let level_return = 0
let trim_offset = 0

foreach run 0 1
  alterparam enable = $run
  reset
  if $run eq 0
    let stop_time = settle_time + 9e-9
  else
    let stop_time = settle_time + updates*update_time + 9e-9
  end
  tran 2p $&stop_time 0 2p uic
  let reached = time[length(time)-1] gt 0.999*stop_time
  if reached eq 0
    let failed = failed + 1
    echo "Error: run $run stopped early"
  end

  let windows = 1
  if $run eq 1
    let windows = 2
  end
  let w = 0
  while w lt windows
    if w eq 0
      let window_end = stop_time - 0.2e-9
    else
      let window_end = settle_time + updates*update_time/2
    end
    let ring_from = window_end - 4e-9
    meas tran ring_first when v(ph0)=half rise=1 td=$&ring_from > /dev/null
    meas tran ring_second when v(ph0)=half rise=2 td=$&ring_from > /dev/null
    let window_start = window_end - 4.3*(ring_second - ring_first)
    let edges = vector(21)
    let k = 0
    while k lt 21
      let n = k + 1
      meas tran edge when v(clkout)=half rise=$&n td=$&window_start > /dev/null
      let edges[k] = edge
      let k = k + 1
    end
    let sums = vector(5)*0
    let shortest = 1
    let k = 0
    while k lt 20
      let position = k - 5*floor(k/5)
      let gap = edges[k+1] - edges[k]
      let sums[position] = sums[position] + gap
      if gap lt shortest
        let shortest = gap
      end
      let k = k + 1
    end
    if shortest lt 50e-12
      let failed = failed + 1
      echo "Error: run $run lost an output edge"
    end
    let periods = sums/4
    let spread = 1e12*(vecmax(periods) - vecmin(periods))
    let edge_last = edges[20]
    meas tran veq_avg0 avg v(veq0) from=$&window_start to=$&edge_last > /dev/null
    meas tran veq_avg1 avg v(veq1) from=$&window_start to=$&edge_last > /dev/null
    meas tran veq_avg2 avg v(veq2) from=$&window_start to=$&edge_last > /dev/null
    meas tran veq_avg3 avg v(veq3) from=$&window_start to=$&edge_last > /dev/null
    meas tran veq_avg4 avg v(veq4) from=$&window_start to=$&edge_last > /dev/null
    meas tran vmid_avg avg v(vmid) from=$&window_start to=$&edge_last > /dev/null
    let veq_mean = (veq_avg0 + veq_avg1 + veq_avg2 + veq_avg3 + veq_avg4)/5
    let mhz = 4e-6/(edges[20] - edges[0])
    if edges[20] le edges[0]
      let failed = failed + 1
      echo "Error: run $run found no output edges"
    end
    if $run eq 0
      let spread_off = spread
      let mhz_off = mhz
    else
      if w eq 0
        let spread_on = spread
        let mhz_on = mhz
        let veq_shift = 1e3*(veq_mean - vmid_avg)
      else
        let spread_half = spread
      end
    end
    let w = w + 1
  end

  * Enable kick and integrator return
  * The means of veq[4:0] and of the five levels are taken over every
  * update after the enable. The kick is the largest deviation of the veq
  * mean from vmid, and the levels count as returned from the last update
  * that is more than 5 mV from their final mean.
  if $run eq 1
    let veq_dev = (v(veq0) + v(veq1) + v(veq2) + v(veq3) + v(veq4))/5 - v(vmid)
    let level_dev = (v(xequalizer.level0) + v(xequalizer.level1) + v(xequalizer.level2) + v(xequalizer.level3) + v(xequalizer.level4))/5 - v(vmid)
    let level_by_update = vector(updates)
    let u = 0
    while u lt updates
      let from = settle_time + u*update_time
      let to = from + update_time
      meas tran veq_update avg veq_dev from=$&from to=$&to > /dev/null
      meas tran level_update avg level_dev from=$&from to=$&to > /dev/null
      if abs(veq_update) gt kick
        let kick = abs(veq_update)
      end
      let level_by_update[u] = level_update
      let u = u + 1
    end
    let level_final = level_by_update[updates-1]
    let level_return = 0
    let u = 0
    while u lt updates
      if abs(level_by_update[u] - level_final) gt 5e-3
        let level_return = u + 1
      end
      let u = u + 1
    end
    let from = stop_time - 4*update_time
    meas tran trim_end avg v(xequalizer.trim) from=$&from to=$&stop_time > /dev/null
    meas tran mid_end avg v(vmid) from=$&from to=$&stop_time > /dev/null
    meas tran level_end0 avg v(xequalizer.level0) from=$&from to=$&stop_time > /dev/null
    meas tran level_end1 avg v(xequalizer.level1) from=$&from to=$&stop_time > /dev/null
    meas tran level_end2 avg v(xequalizer.level2) from=$&from to=$&stop_time > /dev/null
    meas tran level_end3 avg v(xequalizer.level3) from=$&from to=$&stop_time > /dev/null
    meas tran level_end4 avg v(xequalizer.level4) from=$&from to=$&stop_time > /dev/null
    let level_end = vector(5)
    let level_end[0] = level_end0 - mid_end
    let level_end[1] = level_end1 - mid_end
    let level_end[2] = level_end2 - mid_end
    let level_end[3] = level_end3 - mid_end
    let level_end[4] = level_end4 - mid_end
    let level_mean = mean(level_end)
    let level_spread = vecmax(level_end) - vecmin(level_end)
    let trim_offset = trim_end - mid_end
  end
  set kick = $&kick
  set level_mean = $&level_mean
  set level_spread = $&level_spread
  set level_return = $&level_return
  set trim_offset = $&trim_offset
  set spread_off = $&spread_off
  set spread_on = $&spread_on
  set spread_half = $&spread_half
  set mhz_off = $&mhz_off
  set mhz_on = $&mhz_on
  set veq_shift = $&veq_shift
  set failed = $&failed
  destroy all
  let half = supply/2
  let updates = 64
  let update_time = 8e-9
  let settle_time = 40e-9
  let spread_off = $spread_off
  let spread_on = $spread_on
  let spread_half = $spread_half
  let mhz_off = $mhz_off
  let mhz_on = $mhz_on
  let veq_shift = $veq_shift
  let failed = $failed
  let kick = $kick
  let level_mean = $level_mean
  let level_spread = $level_spread
  let level_return = $level_return
  let trim_offset = $trim_offset
end

let period_err_off_ps = spread_off
let period_err_on_ps = spread_on
let period_err_half_ps = spread_half
let ring_mhz_eq_off = mhz_off
let ring_mhz_eq_on = mhz_on
let ring_shift_pct = 100*(mhz_on - mhz_off)/mhz_off
let equalizer_failures = failed
echo "period_err_off_ps = $&period_err_off_ps"
echo "period_err_half_ps = $&period_err_half_ps"
echo "period_err_on_ps = $&period_err_on_ps"
echo "ring_mhz_eq_off = $&ring_mhz_eq_off"
echo "ring_mhz_eq_on = $&ring_mhz_eq_on"
echo "ring_shift_pct = $&ring_shift_pct"
let veq_mean_mv = veq_shift
echo "veq_mean_mv = $&veq_mean_mv"
let veq_kick_mv = 1e3*kick
echo "veq_kick_mv = $&veq_kick_mv"
if rail_start ne 0
  let rail_start_mv = 1e3*rail_start
  let level_mean_mv = 1e3*level_mean
  let level_spread_mv = 1e3*level_spread
  let level_return_updates = level_return
  let trim_mv = 1e3*trim_offset
  echo "rail_start_mv = $&rail_start_mv"
  echo "level_mean_mv = $&level_mean_mv"
  echo "level_spread_mv = $&level_spread_mv"
  echo "level_return_updates = $&level_return_updates"
  echo "trim_mv = $&trim_mv"
end
echo "equalizer_failures = $&equalizer_failures"
.endc
.end

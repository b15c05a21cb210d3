DVVC: sign, gain and offsets of the five integrators in the equalizer, on source-driven pulses
.include $ROOT/spice/dvvc.sp
.include $ROOT/spice/avg.sp
.include $ROOT/spice/phigen.sp
.include $ROOT/spice/equalizer.sp
.include $ROOT/spice/ring_stage.sp

.param ring_period=1n edge=20p width=100p shift=0 enable_at=16.5n

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vmid_source vmid_source 0 {vdd/2}
Rmid vmid_source vmid {5k*rscale}
Cmid vmid 0 {2p*cscale}

* fb at 125 MHz, and the enable two updates in
Vfb fb_source 0 PULSE(0 {vdd} 0.5n {edge} {edge} {4n-edge} {8*ring_period})
Rfb fb_source fb {1k*rscale}
Ven eq_en_source 0 PWL(0 0 {enable_at} 0 {enable_at+edge} {vdd})
Ren eq_en_source eq_en {1k*rscale}

* Edge-detector pulses
* Pulse 1 moves by shift, so period 0 grows and period 1 shrinks by that much.
Vpulse0 drive0 0 PULSE(0 {vdd} {0.2*ring_period} {edge} {edge} {width} {ring_period})
Vpulse1 drive1 0 PULSE(0 {vdd} {0.4*ring_period+shift} {edge} {edge} {width} {ring_period})
Vpulse2 drive2 0 PULSE(0 {vdd} {0.6*ring_period} {edge} {edge} {width} {ring_period})
Vpulse3 drive3 0 PULSE(0 {vdd} {0.8*ring_period} {edge} {edge} {width} {ring_period})
Vpulse4 drive4 0 PULSE(0 {vdd} {1.0*ring_period} {edge} {edge} {width} {ring_period})
Rpulse0 drive0 pulse0 200
Rpulse1 drive1 pulse1 200
Rpulse2 drive2 pulse2 200
Rpulse3 drive3 pulse3 200
Rpulse4 drive4 pulse4 200

Xeq pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd vss equalizer

* Ring stages as veq loads, parked, on a supply of their own
Vring vring 0 {vdd}
Vparked_hi parked_hi 0 {vdd}
Vparked_lo parked_lo 0 0
Vctrl vctrl 0 {vdd/2}
Vcoarse vcoarse 0 {vdd/2}
Xstage0 parked_hi parked_lo out0p out0n vctrl vcoarse veq0 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vring 0 ring_stage
Xstage1 parked_hi parked_lo out1p out1n vctrl vcoarse veq1 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vring 0 ring_stage
Xstage2 parked_hi parked_lo out2p out2n vctrl vcoarse veq2 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vring 0 ring_stage
Xstage3 parked_hi parked_lo out3p out3n vctrl vcoarse veq3 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vring 0 ring_stage
Xstage4 parked_hi parked_lo out4p out4n vctrl vcoarse veq4 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vring 0 ring_stage

Cw_veq0 veq0 0 {cwire}
Cw_veq1 veq1 0 {cwire}
Cw_veq2 veq2 0 {cwire}
Cw_veq3 veq3 0 {cwire}
Cw_veq4 veq4 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_eq_en eq_en 0 {cwire}
Cw_vmid vmid 0 {cwire}

* The window latches start closed, as the loop bench holds them
.ic v(xeq.window_b0)={vdd} v(xeq.window_b1)={vdd} v(xeq.window_b2)={vdd} v(xeq.window_b3)={vdd} v(xeq.window_b4)={vdd}
.options klu

.control
* The loop is open, so each level ramps at the rate of its DVVC's reading.
* Each level is averaged over one ring cycle at the same point of updates 1
* and 3 after the enable, while the levels are still far from the rails.
* The common-mode loop takes up the mean rate, so the figures use the
* differences from the mean.
let early_from = 16.5n + 8n + 5n
let early_to = early_from + 1n
let late_from = early_from + 16n
let late_to = late_from + 1n
let stop = late_to + 0.2n
let rate_zero = vector(5)
let rate_shift = vector(5)
let dvvc_current_ua = 0
let level_mean_mv = 0
let runs = 0
let failed = 0

foreach offset 0 1p
  alterparam shift = $offset
  reset
  tran 1p $&stop 0 5p
  let tend = time[length(time)-1]
  if tend < stop - 0.1n
    echo "Error: run stopped at $&tend"
    let failed = failed + 1
  end
  let rate = vector(5)
  meas tran e0 avg v(xeq.level0) from=$&early_from to=$&early_to > /dev/null
  meas tran l0 avg v(xeq.level0) from=$&late_from to=$&late_to > /dev/null
  let rate[0] = (l0 - e0)/2
  meas tran e1 avg v(xeq.level1) from=$&early_from to=$&early_to > /dev/null
  meas tran l1 avg v(xeq.level1) from=$&late_from to=$&late_to > /dev/null
  let rate[1] = (l1 - e1)/2
  meas tran e2 avg v(xeq.level2) from=$&early_from to=$&early_to > /dev/null
  meas tran l2 avg v(xeq.level2) from=$&late_from to=$&late_to > /dev/null
  let rate[2] = (l2 - e2)/2
  meas tran e3 avg v(xeq.level3) from=$&early_from to=$&early_to > /dev/null
  meas tran l3 avg v(xeq.level3) from=$&late_from to=$&late_to > /dev/null
  let rate[3] = (l3 - e3)/2
  meas tran e4 avg v(xeq.level4) from=$&early_from to=$&early_to > /dev/null
  meas tran l4 avg v(xeq.level4) from=$&late_from to=$&late_to > /dev/null
  let rate[4] = (l4 - e4)/2
  if runs = 0
    meas tran supply_current avg i(Vsupply) from=$&early_from to=$&late_to > /dev/null
    meas tran mid avg v(vmid) from=$&late_from to=$&late_to > /dev/null
    let dvvc_current_ua = -1e6*supply_current
    let level_mean_mv = 1e3*((l0 + l1 + l2 + l3 + l4)/5 - mid)
    let rate_zero = rate
  else
    let rate_shift = rate
  end
  let runs = runs + 1
end

* Expected changes of the period differences for a 1 ps shift of pulse 1:
* DVVC j reads period j against period j+2
let change = rate_shift - rate_zero
let change_mean = mean(change)
let dvvc_gain_mv_per_ps = 1e3*((change[0] + change[4] - change[1] - change[3])/4)
let dvvc_sign_ok = (change[0] gt change_mean)*(change[4] gt change_mean)*(change[1] lt change_mean)*(change[3] lt change_mean)
let offsets = 1e3*(rate_zero - mean(rate_zero))/dvvc_gain_mv_per_ps
let dvvc_offset_spread_ps = vecmax(offsets) - vecmin(offsets)
let dvvc_cross_mv = 1e3*(change[2] - change_mean)
let dvvc_failures = failed
echo "dvvc_gain_mv_per_ps = $&dvvc_gain_mv_per_ps"
echo "dvvc_sign_ok = $&dvvc_sign_ok"
echo "dvvc_offset_spread_ps = $&dvvc_offset_spread_ps"
echo "dvvc_cross_mv = $&dvvc_cross_mv"
echo "equalizer_current_ua = $&dvvc_current_ua"
echo "level_mean_mv = $&level_mean_mv"
echo "dvvc_failures = $&dvvc_failures"
.endc
.end

Averaging circuits: share groups and common-mode hold of the equalizer on source-driven pulses
.include $ROOT/spice/dvvc.sp
.include $ROOT/spice/avg.sp
.include $ROOT/spice/phigen.sp
.include $ROOT/spice/equalizer.sp

.param ring_period=1n edge=25p width=100p shift=0

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vmid vmid 0 {vdd/2}

* Enable after five updates, and fb at 125 MHz
Ven eq_en_source 0 PULSE(0 {vdd} 40n {edge} {edge} 1 2)
Ren eq_en_source eq_en {1k*rscale}
Vfb fb_source 0 PULSE(0 {vdd} 0.5n 20p 20p {4n-20p} 8n)
Rfb fb_source fb {1k*rscale}

* Edge-detector pulses
* Pulse 1 moves by shift, so period 0 grows and period 1 shrinks. With no
* ring to close the loop, the DVVCs ramp.
Vpulse0 drive0 0 PULSE(0 {vdd} {0.2n} {edge} {edge} {width} {ring_period})
Vpulse1 drive1 0 PULSE(0 {vdd} {0.4n+shift} {edge} {edge} {width} {ring_period})
Vpulse2 drive2 0 PULSE(0 {vdd} {0.6n} {edge} {edge} {width} {ring_period})
Vpulse3 drive3 0 PULSE(0 {vdd} {0.8n} {edge} {edge} {width} {ring_period})
Vpulse4 drive4 0 PULSE(0 {vdd} {1.0n} {edge} {edge} {width} {ring_period})
Rpulse0 drive0 pulse0 200
Rpulse1 drive1 pulse1 200
Rpulse2 drive2 pulse2 200
Rpulse3 drive3 pulse3 200
Rpulse4 drive4 pulse4 200

Xequalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd 0 equalizer

* Loads
* Each veq drives the tuning pair of one ring stage. A ring_stage with its
* inputs parked presents the same gate load.
.include $ROOT/spice/ring_stage.sp
Vparked_hi parked_hi 0 {vdd}
Vparked_lo parked_lo 0 0
Vctrl vctrl 0 0.41
Xstage0 parked_hi parked_lo out0p out0n vctrl veq0 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage1 parked_hi parked_lo out1p out1n vctrl veq1 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage2 parked_hi parked_lo out2p out2n vctrl veq2 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage3 parked_hi parked_lo out3p out3n vctrl veq3 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage4 parked_hi parked_lo out4p out4n vctrl veq4 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Cw_veq0 veq0 0 {cwire}
Cw_veq1 veq1 0 {cwire}
Cw_veq2 veq2 0 {cwire}
Cw_veq3 veq3 0 {cwire}
Cw_veq4 veq4 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_eq_en eq_en 0 {cwire}

* The window latches have no DC path, so they start with every window
* closed, and the common-mode integrator starts at vmid.
.ic v(xequalizer.xavg0.cm_int)={vdd/2} v(xequalizer.xavg1.cm_int)={vdd/2} v(xequalizer.xavg2.cm_int)={vdd/2}
.ic v(xequalizer.xavg3.cm_int)={vdd/2} v(xequalizer.xavg4.cm_int)={vdd/2}
.ic v(xequalizer.window_b0)={vdd} v(xequalizer.window_b1)={vdd} v(xequalizer.window_b2)={vdd} v(xequalizer.window_b3)={vdd} v(xequalizer.window_b4)={vdd}
.options klu

.control
* Run 0 has equal periods and shows the common-mode hold against the
* DVVC offsets. Run 1 shifts pulse 1 by 2 ps and shows the share groups:
* DVVC 0 and 3 ramp up, 1 and 2 ramp down, and 4 stays, so veq1 rises,
* veq3 and veq4 fall and veq0 and veq2 stay near the mean.
* Run 0 is read in phi1 of update 50 and run 1 in phi1 of update 25. The
* common-mode loop needs about 15 updates to take out the step that the
* DVVC outputs make at the enable, and veq follows the holds more slowly.
let runs = 0
let current_zero = 0
let mean_zero = 0
let trim_zero = 0
let reset_zero = 0
let pattern = vector(5)
foreach offset 0 2p
  alterparam shift = $offset
  reset
  if runs = 0
    let stop = 400n
  else
    let stop = 200n
  end
  let read = stop - 2n
  tran 1p $&stop 0 5p uic
  let tend = time[length(time)-1]
  if tend < stop - 0.1n
    echo "Error: run stopped at $&tend"
  end
  meas tran v0 find v(veq0) at=$&read > /dev/null
  meas tran v1 find v(veq1) at=$&read > /dev/null
  meas tran v2 find v(veq2) at=$&read > /dev/null
  meas tran v3 find v(veq3) at=$&read > /dev/null
  meas tran v4 find v(veq4) at=$&read > /dev/null
  meas tran mid find v(vmid) at=$&read > /dev/null
  meas tran v0_start find v(veq0) at=38n > /dev/null
  meas tran trim_end find v(xequalizer.trim) at=$&read > /dev/null
  let mean = (v0 + v1 + v2 + v3 + v4)/5
  if runs = 0
    meas tran supply_current avg i(Vsupply) from=300n to=$&read > /dev/null
    let current_zero = -1e6*supply_current
    let mean_zero = 1e3*(mean - mid)
    let trim_zero = 1e3*(trim_end - mid)
    let reset_zero = 1e3*(v0_start - mid)
  else
    let pattern[0] = 1e3*(v0 - mean)
    let pattern[1] = 1e3*(v1 - mean)
    let pattern[2] = 1e3*(v2 - mean)
    let pattern[3] = 1e3*(v3 - mean)
    let pattern[4] = 1e3*(v4 - mean)
  end
  let runs = runs + 1
end

let veq_mean_mv = mean_zero
let trim_mv = trim_zero
let veq_reset_mv = reset_zero
let veq0_rel_mv = pattern[0]
let veq1_rel_mv = pattern[1]
let veq2_rel_mv = pattern[2]
let veq3_rel_mv = pattern[3]
let veq4_rel_mv = pattern[4]
echo "veq_mean_mv = $&veq_mean_mv"
let equalizer_current_ua = current_zero
echo "equalizer_current_ua = $&equalizer_current_ua"
echo "trim_mv = $&trim_mv"
echo "veq_reset_mv = $&veq_reset_mv"
echo "veq0_rel_mv = $&veq0_rel_mv"
echo "veq1_rel_mv = $&veq1_rel_mv"
echo "veq2_rel_mv = $&veq2_rel_mv"
echo "veq3_rel_mv = $&veq3_rel_mv"
echo "veq4_rel_mv = $&veq4_rel_mv"
.endc
.end

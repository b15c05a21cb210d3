Equalizer enable: steps of vmid and of the veq mean across the rise of eq_en
.include $ROOT/spice/dvvc.sp
.include $ROOT/spice/avg.sp
.include $ROOT/spice/phigen.sp
.include $ROOT/spice/equalizer.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/ring_stage.sp

* settle and after are counted in updates (8 ns each). shift moves pulse 1
* late, so period 0 grows and period 1 shrinks by that much.
.param ring_period=1n edge=25p width=100p shift=0 settle=6 after=5
.csparam settle_updates={settle}
.csparam after_updates={after}

Vsupply vdd 0 {vdd}

* Enable just before an fb edge, and fb at 125 MHz
Ven eq_en_source 0 PWL(0 0 {8n*settle+0.3n} 0 {8n*settle+0.3n+edge} {vdd})
Ren eq_en_source eq_en {1k*rscale}
Vfb fb_source 0 PULSE(0 {vdd} 0.5n 20p 20p {4n-20p} 8n)
Rfb fb_source fb {1k*rscale}

* Edge-detector pulses, equally spaced over the ring period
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

* Equalizer, with vmid from the bias block
Xbias ibcp ibamp vmid vdd 0 bias
Xequalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd 0 equalizer

* Pump inputs seen by the bias block
.subckt bias_load in vdd
Ndiode in in vdd vdd pmos_lvt nfin=2
.ends bias_load
Xload_cp ibcp vdd bias_load
Xload_amp ibamp vdd bias_load

* Ring stages as veq loads
* A ring_stage with its inputs parked presents the gate load and the
* leakage of the tuning pair to its veq.
Vparked_hi parked_hi 0 {vdd}
Vparked_lo parked_lo 0 0
Vctrl vctrl 0 0.41
Vcoarse vcoarse 0 0.41
Xstage0 parked_hi parked_lo out0p out0n vctrl vcoarse veq0 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage1 parked_hi parked_lo out1p out1n vctrl vcoarse veq1 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage2 parked_hi parked_lo out2p out2n vctrl vcoarse veq2 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage3 parked_hi parked_lo out3p out3n vctrl vcoarse veq3 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage
Xstage4 parked_hi parked_lo out4p out4n vctrl vcoarse veq4 parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage

Cw_veq0 veq0 0 {cwire}
Cw_veq1 veq1 0 {cwire}
Cw_veq2 veq2 0 {cwire}
Cw_veq3 veq3 0 {cwire}
Cw_veq4 veq4 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_eq_en eq_en 0 {cwire}
Cw_ibcp ibcp 0 {cwire}
Cw_ibamp ibamp 0 {cwire}

* Start
* Every node starts from the operating point of the reset, in which the
* windows are held closed and the common-mode loop holds the joined levels.
* A 10 GOhm leak on every node lets the operating point converge at ff and
* -40 C, where Newton otherwise fails. It draws 0.03 nA from sum_y.
.options klu rshunt=1e10
.save v(vmid) v(veq0) v(veq1) v(veq2) v(veq3) v(veq4) v(eq_en) v(xequalizer.trim)
.save v(xequalizer.level0) v(xequalizer.level1) v(xequalizer.level2) v(xequalizer.level3) v(xequalizer.level4)

.control
let update_time = 8e-9
let stop_time = update_time*(settle_updates + after_updates) + 0.5e-9
tran 1p $&stop_time 0 5p
let failed = 0
let reached = time[length(time)-1] gt 0.999*stop_time
if reached eq 0
  let failed = failed + 1
  echo "Error: run stopped early"
end

* Update means
* Update k spans one fb period from its rising edge. The reference is the
* last update before the enable, and the drift is its change from the
* update before it.
let veq_mean = (v(veq0) + v(veq1) + v(veq2) + v(veq3) + v(veq4))/5
let level_mean = (v(xequalizer.level0) + v(xequalizer.level1) + v(xequalizer.level2) + v(xequalizer.level3) + v(xequalizer.level4))/5
let first = settle_updates - 2
let count = after_updates + 2
let veq_by_update = vector(count)
let mid_by_update = vector(count)
let level_by_update = vector(count)
let u = 0
while u lt count
  let from = update_time*(first + u) + 0.5e-9
  let to = from + update_time
  meas tran veq_update avg veq_mean from=$&from to=$&to > /dev/null
  meas tran mid_update avg v(vmid) from=$&from to=$&to > /dev/null
  meas tran level_update avg level_mean from=$&from to=$&to > /dev/null
  let veq_by_update[u] = veq_update
  let mid_by_update[u] = mid_update
  let level_by_update[u] = level_update
  let veq_update = 1e3
  let mid_update = 1e3
  let level_update = 1e3
  let u = u + 1
end
if vecmax(abs(veq_by_update)) gt 1 or vecmax(abs(mid_by_update)) gt 1
  let failed = failed + 1
  echo "Error: an update mean was not measured"
end

let veq_step = 0
let mid_step = 0
let u = 2
while u lt count
  if abs(veq_by_update[u] - veq_by_update[1]) gt veq_step
    let veq_step = abs(veq_by_update[u] - veq_by_update[1])
  end
  if abs(mid_by_update[u] - mid_by_update[1]) gt mid_step
    let mid_step = abs(mid_by_update[u] - mid_by_update[1])
  end
  let u = u + 1
end

let vmid_step_mv = 1e3*mid_step
let veq_step_mv = 1e3*veq_step
let veq_drift_before_mv = 1e3*(veq_by_update[1] - veq_by_update[0])
let veq_rest_mv = 1e3*(veq_by_update[1] - mid_by_update[1])
let veq_end_mv = 1e3*(veq_by_update[count-1] - mid_by_update[count-1])
let level_step_mv = 1e3*(level_by_update[count-1] - level_by_update[1])
let vmid_mv = 1e3*mid_by_update[1]
let enable_failures = failed
echo "vmid_mv = $&vmid_mv"
echo "vmid_step_mv = $&vmid_step_mv"
echo "veq_step_mv = $&veq_step_mv"
echo "veq_drift_before_mv = $&veq_drift_before_mv"
echo "veq_rest_mv = $&veq_rest_mv"
echo "veq_end_mv = $&veq_end_mv"
echo "level_step_mv = $&level_step_mv"
echo "enable_failures = $&enable_failures"
let k = 0
while k lt count
  let veq_k = 1e3*(veq_by_update[k] - mid_by_update[1])
  let mid_k = 1e3*(mid_by_update[k] - mid_by_update[1])
  echo "update $&k veq $&veq_k vmid $&mid_k"
  let k = k + 1
end
.endc
.end

cp: charge pump currents over the control window, with bias and amplifier
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/cp_amp.sp

.param code=7
.csparam supply={vdd}
.csparam rscale_now={rscale}
.csparam code_now={code}

Vsupply vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}

* Code
Vcode0 icp0 0 {vdd*(code % 2)}
Vcode1 icp1 0 {vdd*(floor(code/2) % 2)}
Vcode2 icp2 0 {vdd*(floor(code/4) % 2)}
Vcode3 icp3 0 {vdd*(floor(code/8) % 2)}

* Idle copy
* Both currents flow into vbuf, and the trim of the down source settles.
* 1 Ohm on vctrl keeps the IR drop that cp_amp would follow under 25 uV.
Xbias ibcp ibamp vmid vdd_bias 0 bias
Xcp 0 vdd 0 vdd icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp
Xamp vctrl vbuf nbias ibamp vdd 0 cp_amp
Vforce force 0 0.35
Rforce force vctrl 1
Cw_ibcp ibcp 0 {cwire}
Cw_ibamp ibamp 0 {cwire}
Cw_nbias nbias 0 {cwire}

* Measuring copy
* A second copy of the front end, identical to the first, with one
* current steered into vctrl at a time. Its vctrl follows the idle copy's,
* and its vbuf is held where the idle copy's vbuf sits, so the trim of the
* down source is the one the idle state gives. A third copy, so that up
* and down are read in one sweep, stopped the operating point converging
* at ff.
Vmeasure_up measure_up 0 {vdd}
Vmeasure_upb measure_upb 0 0
Vmeasure_dn measure_dn 0 0
Vmeasure_dnb measure_dnb 0 {vdd}
Xbias_measure ibcp_measure ibamp_measure vmid_measure vdd 0 bias
Xcp_measure measure_up measure_upb measure_dn measure_dnb icp0 icp1 icp2 icp3 ibcp_measure nbias_measure vctrl_measure vbuf_measure vdd 0 cp
Xamp_measure vctrl_measure vbuf_measure nbias_measure ibamp_measure vdd 0 cp_amp
Eforce_measure vctrl_measure 0 vctrl 0 1
Ehold_measure vbuf_measure 0 vbuf 0 1
Cw_ibcp_measure ibcp_measure 0 {cwire}
Cw_ibamp_measure ibamp_measure 0 {cwire}
Cw_nbias_measure nbias_measure 0 {cwire}

.control
* The operating point failed at ff with 100 GOhm shunts and converged
* with 1 GOhm on every node and 3000 iterations. A shunt draws under
* 0.7 nA, 0.05% of a unit cell's current.
option itl1=3000 rshunt=1e9

* Vectors live in the constant plot so that later analyses keep them
let level_v = vector(29)
let level_up = vector(29)
let level_dn = vector(29)
let level_offset = vector(29)
let icp_bit = vector(4)
let icp_code = vector(15)
let step = (supply - 0.4)/20
let vmd = supply/2
let vbottom = vmd - 14.5*step
let vtop = vmd + 14.5*step
let step_down = -step
let k = 0
let icp_now = 0
let bias_ua = 0
let iup_lo_ua = 0
let iup_mid_ua = 0
let iup_hi_ua = 0
let idn_lo_ua = 0
let idn_mid_ua = 0
let idn_hi_ua = 0
let mismatch_pct = 0
let amp_offset_mv = 0
let droop_pct = 0
let window_lo_v = 0
let window_hi_v = 0
let icpr_v = 0

* Window sweep
* Steps of (vdd - 0.4)/20 from mid-supply out to four steps beyond each
* end of the window, so that point 10 of each half is an end. Both halves
* start at mid-supply, because a sweep started below the window did not
* find its operating point at ff. Up is read first, then down.
dc vforce $&vmd $&vbottom $&step_down
if length(v(vctrl)) < 15
  echo "Error: window sweep of up, lower half, stopped early"
end
let bias_ua = -i(vbias_supply)[0]*1e6
let k = 0
while k < 15
  let level_v[14 - k] = v(force)[k]
  let level_up[14 - k] = i(eforce_measure)[k]*1e6
  let level_offset[14 - k] = (v(vbuf)[k] - v(vctrl)[k])*1e3
  let k = k + 1
end
destroy all
dc vforce $&vmd $&vtop $&step
if length(v(vctrl)) < 15
  echo "Error: window sweep of up, upper half, stopped early"
end
let k = 1
while k < 15
  let level_v[14 + k] = v(force)[k]
  let level_up[14 + k] = i(eforce_measure)[k]*1e6
  let level_offset[14 + k] = (v(vbuf)[k] - v(vctrl)[k])*1e3
  let k = k + 1
end
destroy all
alter vmeasure_up dc = 0
alter vmeasure_upb dc = $&supply
alter vmeasure_dn dc = $&supply
alter vmeasure_dnb dc = 0
dc vforce $&vmd $&vbottom $&step_down
if length(v(vctrl)) < 15
  echo "Error: window sweep of down, lower half, stopped early"
end
let k = 0
while k < 15
  let level_dn[14 - k] = -i(eforce_measure)[k]*1e6
  let k = k + 1
end
destroy all
dc vforce $&vmd $&vtop $&step
if length(v(vctrl)) < 15
  echo "Error: window sweep of down, upper half, stopped early"
end
let k = 1
while k < 15
  let level_dn[14 + k] = -i(eforce_measure)[k]*1e6
  let k = k + 1
end
destroy all
alter vmeasure_up dc = $&supply
alter vmeasure_upb dc = 0
alter vmeasure_dn dc = 0
alter vmeasure_dnb dc = $&supply

* Window figures
let iup_lo_ua = level_up[4]
let iup_mid_ua = level_up[14]
let iup_hi_ua = level_up[24]
let idn_lo_ua = level_dn[4]
let idn_mid_ua = level_dn[14]
let idn_hi_ua = level_dn[24]
let inside_up = level_up[4,24]
let inside_dn = level_dn[4,24]
let mismatch_pct = vecmax(200*abs(inside_up - inside_dn)/(inside_up + inside_dn))
let amp_offset_mv = vecmax(abs(level_offset[4,24]))
let droop_pct = 100*(1 - vecmin(inside_up)/iup_mid_ua)

* Compliance
* The range around mid-supply where up and down both stay within 10% of
* their mid-supply values. A figure at the sweep's end (four steps beyond
* the window) means the current had not yet fallen there.
let window_lo_v = level_v[14]
let k = 13
while k >= 0
  if abs(level_up[k]/iup_mid_ua - 1) > 0.1 | abs(level_dn[k]/idn_mid_ua - 1) > 0.1
    break
  end
  let window_lo_v = level_v[k]
  let k = k - 1
end
let window_hi_v = level_v[14]
let k = 15
while k < 29
  if abs(level_up[k]/iup_mid_ua - 1) > 0.1 | abs(level_dn[k]/idn_mid_ua - 1) > 0.1
    break
  end
  let window_hi_v = level_v[k]
  let k = k + 1
end

* Every code at mid-supply, from the bit currents
* The groups share nothing but the tail node, so the current of any code
* is the sum of its bits' currents (0.3% at code 15 against a run of every
* code at tt).
alter vforce dc = $&vmd
alter vcode0 dc = $&supply
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
op
let icp_bit[0] = i(eforce_measure)*1e6
destroy all
alter vcode0 dc = 0
alter vcode1 dc = $&supply
op
let icp_bit[1] = i(eforce_measure)*1e6
destroy all
alter vcode1 dc = 0
alter vcode2 dc = $&supply
op
let icp_bit[2] = i(eforce_measure)*1e6
destroy all
alter vcode2 dc = 0
alter vcode3 dc = $&supply
op
let icp_bit[3] = i(eforce_measure)*1e6
destroy all
let k = 0
while k < 15
  let icp_code[k] = ((k + 1) % 2)*icp_bit[0] + (floor((k + 1)/2) % 2)*icp_bit[1]
  let icp_code[k] = icp_code[k] + (floor((k + 1)/4) % 2)*icp_bit[2] + (floor((k + 1)/8) % 2)*icp_bit[3]
  let k = k + 1
end
let icpr_v = iup_mid_ua*1e-6*6e3*rscale_now

echo "iup_lo_ua = $&iup_lo_ua"
echo "iup_mid_ua = $&iup_mid_ua"
echo "iup_hi_ua = $&iup_hi_ua"
echo "idn_lo_ua = $&idn_lo_ua"
echo "idn_mid_ua = $&idn_mid_ua"
echo "idn_hi_ua = $&idn_hi_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "droop_pct = $&droop_pct"
echo "window_lo_v = $&window_lo_v"
echo "window_hi_v = $&window_hi_v"
echo "amp_offset_mv = $&amp_offset_mv"
echo "bias_ua = $&bias_ua"
let icp_now = icp_code[0]
echo "icp1_ua = $&icp_now"
let icp_now = icp_code[1]
echo "icp2_ua = $&icp_now"
let icp_now = icp_code[2]
echo "icp3_ua = $&icp_now"
let icp_now = icp_code[3]
echo "icp4_ua = $&icp_now"
let icp_now = icp_code[4]
echo "icp5_ua = $&icp_now"
let icp_now = icp_code[5]
echo "icp6_ua = $&icp_now"
let icp_now = icp_code[6]
echo "icp7_ua = $&icp_now"
let icp_now = icp_code[7]
echo "icp8_ua = $&icp_now"
let icp_now = icp_code[8]
echo "icp9_ua = $&icp_now"
let icp_now = icp_code[9]
echo "icp10_ua = $&icp_now"
let icp_now = icp_code[10]
echo "icp11_ua = $&icp_now"
let icp_now = icp_code[11]
echo "icp12_ua = $&icp_now"
let icp_now = icp_code[12]
echo "icp13_ua = $&icp_now"
let icp_now = icp_code[13]
echo "icp14_ua = $&icp_now"
let icp_now = icp_code[14]
echo "icp15_ua = $&icp_now"
echo "icpr_v = $&icpr_v"
.endc
.end

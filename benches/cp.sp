cp: charge pump with its bias, amplifier and loop filter
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/cp_amp.sp
.include $ROOT/spice/lpf.sp

.param code=7
.csparam supply={vdd}
.csparam rscale_now={rscale}
.csparam code_now={code}

Vsupply vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}

* PFD
* ref and fb rise together at 4 ns, so the PFD gives only its reset
* overlap, as in lock. en is low for the first 0.3 ns so that both
* flip-flops start cleared.
Ven en_src 0 pwl(0 0 0.3n 0 0.32n {vdd})
Vref ref_src 0 pwl(0 0 4n 0 4.02n {vdd})
Vfb fb_src 0 pwl(0 0 4n 0 4.02n {vdd})
Ren en_src en 1k
Rref ref_src ref 1k
Rfb fb_src fb 1k
Cw_en en 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Xpfd ref fb en pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 pfd

* Switch drive
* The currents are read at DC with the switches held by static levels,
* and the charge-sharing run takes the PFD's own edges. The PFD then sees
* the switch gates as fixed loads (0.32 fF on up and upb, 0.24 fF on dn
* and dnb, from the switch sizes in cp).
Vuse_pfd use_pfd 0 0
Vup_static up_static 0 0
Vdn_static dn_static 0 0
Bup up 0 v = v(use_pfd)*v(pfd_up) + (1 - v(use_pfd))*v(up_static)
Bupb upb 0 v = v(use_pfd)*v(pfd_upb) + (1 - v(use_pfd))*({vdd} - v(up_static))
Bdn dn 0 v = v(use_pfd)*v(pfd_dn) + (1 - v(use_pfd))*v(dn_static)
Bdnb dnb 0 v = v(use_pfd)*v(pfd_dnb) + (1 - v(use_pfd))*({vdd} - v(dn_static))
Cgate_up pfd_up 0 0.32f
Cgate_upb pfd_upb 0 0.32f
Cgate_dn pfd_dn 0 0.24f
Cgate_dnb pfd_dnb 0 0.24f
Cw_up pfd_up 0 {cwire}
Cw_upb pfd_upb 0 {cwire}
Cw_dn pfd_dn 0 {cwire}
Cw_dnb pfd_dnb 0 {cwire}

* Code and preset
Vcode0 icp0 0 {vdd*(code % 2)}
Vcode1 icp1 0 {vdd*(floor(code/2) % 2)}
Vcode2 icp2 0 {vdd*(floor(code/4) % 2)}
Vcode3 icp3 0 {vdd*(floor(code/8) % 2)}
Vpreset preset 0 0

* Pump, amplifier, bias and filter
Xbias ibcp ibamp vmid vdd_bias 0 bias
Xcp up upb dn dnb icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp
Xamp vctrl vbuf nbias ibamp vdd 0 cp_amp
Xlpf vctrl vmid preset vdd 0 lpf
Cw_ibcp ibcp 0 {cwire}
Cw_ibamp ibamp 0 {cwire}
Cw_nbias nbias 0 {cwire}

* Control voltage
* 10 mOhm while the currents are measured, because cp_amp follows any IR
* drop on vctrl and would trim the down current by it.
Vforce force 0 0.35
Rforce force vctrl 10m

* Idle-branch hold
* Each current is read with vbuf held where the idle branch left it, as
* it is during a short PFD pulse, so the trim of the down source stays
* put. The hold is open while the idle state settles.
Vhold hold 0 0.35
Rhold vbuf hold 1e12

.control
* The operating point failed at the cold corners, and at ff with KLU. A
* 100 GOhm shunt on every node, which draws under 10 pA, and the default
* solver cure both. Source stepping finds each point about ten times
* faster than gmin stepping, and the two agree within 0.1 mV.
option itl1=100 gminsteps=0 rshunt=1e11

* Vectors live in the constant plot so that later analyses keep them
let vlo = 0.2
let vmd = supply/2
let vhi = supply - 0.2
let vset = 0
let vbuf_now = 0
let iup_now = 0
let idn_now = 0
let offset_now = 0
let bit = 0
let code = 0
let steps = 0
let k = 0
let tend = 0
let iup_mid = 0
let idn_mid = 0
let lo_found = 0
let hi_found = 0
let window_lo_v = 0
let window_hi_v = 0
let match_pct = 0
let window_match_pct = 0
let amp_offset_mv = 0
let bias_ua = 0
let bias_now = 0
let icpr_v = 0
let cs_step_mv = 0
let sweep_v = vector(29)
let sweep_up = vector(29)
let sweep_dn = vector(29)
let sweep_offset = vector(29)
let icp_code = vector(16)

* Window sweep at the nominal code
* Steps of (vdd - 0.4)/20 from four steps below 0.2 V to four above
* vdd - 0.2 V, so that points 4, 14 and 24 are the window's ends and
* middle. Each point reads the idle state, then up alone and down alone
* with vbuf held. Each plot is dropped once read, so a failed operating
* point leaves no stale vector and the next read stops the deck.
let k = 0
while k < 29
  let vset = 0.2 + (k - 4)*(supply - 0.4)/20
  alter vforce dc = $&vset
  alter rhold = 1e12
  alter vup_static dc = 0
  alter vdn_static dc = 0
  op
  let vbuf_now = v(vbuf)
  let offset_now = v(vbuf) - v(vctrl)
  let bias_now = -i(vbias_supply)
  destroy all
  alter vhold dc = $&vbuf_now
  alter rhold = 1
  alter vup_static dc = $&supply
  op
  let iup_now = i(vforce)
  destroy all
  alter vup_static dc = 0
  alter vdn_static dc = $&supply
  op
  let idn_now = -i(vforce)
  destroy all
  let sweep_v[k] = vset
  let sweep_up[k] = iup_now*1e6
  let sweep_dn[k] = idn_now*1e6
  let sweep_offset[k] = offset_now*1e3
  if k = 14
    let bias_ua = bias_now*1e6
  end
  let k = k + 1
end

* Window figures
let iup_lo_ua = sweep_up[4]
let iup_mid_ua = sweep_up[14]
let iup_hi_ua = sweep_up[24]
let idn_lo_ua = sweep_dn[4]
let idn_mid_ua = sweep_dn[14]
let idn_hi_ua = sweep_dn[24]
let inside_up = sweep_up[4,24]
let inside_dn = sweep_dn[4,24]
let mismatch_pct = vecmax(200*abs(inside_up - inside_dn)/(inside_up + inside_dn))
let amp_offset_mv = vecmax(abs(sweep_offset[4,24]))
let droop_pct = 100*(1 - vecmin(inside_up)/iup_mid_ua)

* Compliance
* The range around mid-supply where up and down both stay within 10% of
* their mid-supply values. A figure at the sweep's end (0.06 V or so
* beyond the window) means the current had not yet fallen there.
let k = 14
let window_lo_v = sweep_v[14]
while k > 0
  let k = k - 1
  if abs(sweep_up[k]/iup_mid_ua - 1) > 0.1 | abs(sweep_dn[k]/idn_mid_ua - 1) > 0.1
    break
  end
  let window_lo_v = sweep_v[k]
end
let k = 14
let window_hi_v = sweep_v[14]
while k < 28
  let k = k + 1
  if abs(sweep_up[k]/iup_mid_ua - 1) > 0.1 | abs(sweep_dn[k]/idn_mid_ua - 1) > 0.1
    break
  end
  let window_hi_v = sweep_v[k]
end

* Every code at mid-supply
alter vforce dc = $&vmd
let code = 1
while code < 16
  let b0 = supply*(code % 2)
  let b1 = supply*(floor(code/2) % 2)
  let b2 = supply*(floor(code/4) % 2)
  let b3 = supply*(floor(code/8) % 2)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  alter rhold = 1e12
  alter vup_static dc = 0
  alter vdn_static dc = 0
  op
  let vbuf_now = v(vbuf)
  destroy all
  alter vhold dc = $&vbuf_now
  alter rhold = 1
  alter vup_static dc = $&supply
  op
  let iup_now = i(vforce)
  destroy all
  alter vup_static dc = 0
  alter vdn_static dc = $&supply
  op
  let idn_now = -i(vforce)
  destroy all
  let icp_code[code] = (iup_now + idn_now)/2*1e6
  let code = code + 1
end
let icpr_v = icp_code[code_now]*1e-6*12e3*rscale_now

* Charge sharing
* The PFD gives only its reset overlap, with the nominal code and vctrl
* free. Matched currents move no net charge, so any step left on vctrl
* comes from the switches and the idle branch.
let b0 = supply*(code_now % 2)
let b1 = supply*(floor(code_now/2) % 2)
let b2 = supply*(floor(code_now/4) % 2)
let b3 = supply*(floor(code_now/8) % 2)
alter vcode0 dc = $&b0
alter vcode1 dc = $&b1
alter vcode2 dc = $&b2
alter vcode3 dc = $&b3
alter vup_static dc = 0
alter vdn_static dc = 0
alter vuse_pfd dc = 1
alter rhold = 1e12
alter rforce = 1meg
tran 1p 8n
let tend = time[length(time)-1]
if tend < 7.99e-9
  echo "Error: transient stopped at $&tend"
end
meas tran before_avg avg v(vctrl) from=3.7n to=3.9n
meas tran after_avg avg v(vctrl) from=5.4n to=5.6n
let cs_step_mv = (after_avg - before_avg)*1e3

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
let icp_now = icp_code[1]
echo "icp1_ua = $&icp_now"
let icp_now = icp_code[2]
echo "icp2_ua = $&icp_now"
let icp_now = icp_code[3]
echo "icp3_ua = $&icp_now"
let icp_now = icp_code[4]
echo "icp4_ua = $&icp_now"
let icp_now = icp_code[5]
echo "icp5_ua = $&icp_now"
let icp_now = icp_code[6]
echo "icp6_ua = $&icp_now"
let icp_now = icp_code[7]
echo "icp7_ua = $&icp_now"
let icp_now = icp_code[8]
echo "icp8_ua = $&icp_now"
let icp_now = icp_code[9]
echo "icp9_ua = $&icp_now"
let icp_now = icp_code[10]
echo "icp10_ua = $&icp_now"
let icp_now = icp_code[11]
echo "icp11_ua = $&icp_now"
let icp_now = icp_code[12]
echo "icp12_ua = $&icp_now"
let icp_now = icp_code[13]
echo "icp13_ua = $&icp_now"
let icp_now = icp_code[14]
echo "icp14_ua = $&icp_now"
let icp_now = icp_code[15]
echo "icp15_ua = $&icp_now"
echo "icpr_v = $&icpr_v"
echo "cs_step_mv = $&cs_step_mv"
.endc
.end

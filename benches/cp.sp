cp: charge pump with its bias, amplifier and loop filter
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/cp_amp.sp
.include $ROOT/spice/lpf.sp

.csparam supply={vdd}
.csparam rscale_now={rscale}

Vsupply vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}

* PFD
* ref and fb come through 1 kOhm with 20 ps edges, and en is low for the
* first 0.3 ns so that both flip-flops start cleared. The default edges
* turn up on from 1 to 4 ns and down on from 5 to 8 ns. The control block
* changes them for the charge-sharing run.
Ven en_src 0 pwl(0 0 0.3n 0 0.32n {vdd})
Vref ref_src 0 pwl(0 0 1n 0 1.02n {vdd} 6n {vdd} 6.02n 0 8n 0 8.02n {vdd})
Vfb fb_src 0 pwl(0 0 4n 0 4.02n {vdd} 4.5n {vdd} 4.52n 0 5n 0 5.02n {vdd} 8.5n {vdd} 8.52n 0)
Ren en_src en 1k
Rref ref_src ref 1k
Rfb fb_src fb 1k
Cw_en en 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* Code and preset
Vcode0 icp0 0 0
Vcode1 icp1 0 0
Vcode2 icp2 0 0
Vcode3 icp3 0 {vdd}
Vpreset preset 0 0

* Pump, amplifier, bias and filter
Xbias ibcp ibamp vmid vdd_bias 0 bias
Xcp up upb dn dnb icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp
Xamp vctrl vbuf nbias ibamp vdd 0 cp_amp
Xlpf vctrl vmid preset vdd 0 lpf

* Control voltage
* 10 mOhm while the currents are measured, because cp_amp follows any IR
* drop on vctrl and would trim the down current by it. 1 MOhm later, so
* that the filter holds vctrl on its own.
Vforce force 0 0.35
Rforce force vctrl 10m

* Idle-branch hold
* The idle-branch loop settles in a few nanoseconds, so a long static up
* or down would pull it away from its idle state. While the currents are
* measured, 1 uF on vbuf holds the loop where it was, as it is during a
* short PFD pulse. It is cut off for the charge-sharing run.
Rhold vbuf hold 1
Chold hold 0 1u

.control
* The operating point failed at the cold corners, and at ff with KLU. A
* 100 GOhm shunt on every node, which draws under 10 pA, and the default
* solver cure both.
option itl1=1000 rshunt=1e11

* Vectors live in the constant plot so that later analyses keep them
let vlo = 0.2
let vmd = supply/2
let vhi = supply - 0.2
let points = vector(3)
let points[0] = vlo
let points[1] = vmd
let points[2] = vhi
let iup = vector(3)
let idn = vector(3)
let offs = vector(3)
let codes = vector(2)
let codes[0] = 1
let codes[1] = 4
let icp = vector(2)
let vset = 0
let code = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let tend = 0
let bias_ua = 0
let mismatch_pct = 0
let amp_offset_mv = 0
let iup_lo_ua = 0
let iup_mid_ua = 0
let iup_hi_ua = 0
let idn_lo_ua = 0
let idn_mid_ua = 0
let idn_hi_ua = 0
let icp1_ua = 0
let icp4_ua = 0
let icp8_ua = 0
let icpr_v = 0
let cs_step_mv = 0

* Up from 1 to 4 ns and down from 5 to 8 ns, at each point of the window
let k = 0
while k < 3
  let vset = points[k]
  alter vforce dc = $&vset
  tran 1p 9n
  let tend = time[length(time)-1]
  if tend < 8.99e-9
    echo "Error: transient stopped at $&tend"
  end
  meas tran up_avg avg i(vforce) from=2.5n to=4n
  meas tran dn_avg avg i(vforce) from=6.5n to=8n
  let offset = v(vbuf) - v(vctrl)
  meas tran offset_avg avg offset from=0.2n to=0.8n
  meas tran bias_avg avg i(vbias_supply) from=0.2n to=0.8n
  let iup[k] = up_avg*1e6
  let idn[k] = -dn_avg*1e6
  let offs[k] = abs(offset_avg)*1e3
  if k = 1
    let bias_ua = -bias_avg*1e6
  end
  let k = k + 1
end
let mismatch_pct = vecmax(200*abs(iup - idn)/(iup + idn))
let amp_offset_mv = vecmax(offs)
let iup_lo_ua = iup[0]
let iup_mid_ua = iup[1]
let iup_hi_ua = iup[2]
let idn_lo_ua = idn[0]
let idn_mid_ua = idn[1]
let idn_hi_ua = idn[2]
let icp8_ua = (iup[1] + idn[1])/2

* Codes 1 and 4 at mid-supply
alter vforce dc = $&vmd
let k = 0
while k < 2
  let code = codes[k]
  let b0 = supply*(code % 2)
  let b1 = supply*(floor(code/2) % 2)
  let b2 = supply*(floor(code/4) % 2)
  let b3 = supply*(floor(code/8) % 2)
  alter vcode0 dc = $&b0
  alter vcode1 dc = $&b1
  alter vcode2 dc = $&b2
  alter vcode3 dc = $&b3
  tran 1p 9n
  let tend = time[length(time)-1]
  if tend < 8.99e-9
    echo "Error: transient stopped at $&tend"
  end
  meas tran up_avg avg i(vforce) from=2.5n to=4n
  meas tran dn_avg avg i(vforce) from=6.5n to=8n
  let icp[k] = (up_avg - dn_avg)/2*1e6
  let k = k + 1
end
let icp1_ua = icp[0]
let icp4_ua = icp[1]
let icpr_v = icp8_ua*1e-6*12e3*rscale_now

* Charge sharing
* ref and fb rise together at 4 ns, so the PFD gives only its reset
* overlap, as in lock, with code 8 and vctrl free. Matched currents move
* no net charge, so any step left on vctrl comes from the switches and the
* idle branch.
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = $&supply
alter rforce = 1meg
alter rhold = 1e12
alter @vref[pwl] = [ 0 0 4n 0 4.02n $&supply ]
alter @vfb[pwl] = [ 0 0 4n 0 4.02n $&supply ]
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
echo "amp_offset_mv = $&amp_offset_mv"
echo "bias_ua = $&bias_ua"
echo "icp1_ua = $&icp1_ua"
echo "icp4_ua = $&icp4_ua"
echo "icp8_ua = $&icp8_ua"
echo "icpr_v = $&icpr_v"
echo "cs_step_mv = $&cs_step_mv"
.endc
.end

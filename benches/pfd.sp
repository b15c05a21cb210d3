pfd: reset overlap, pulse width against phase error, enable, with the real pump as load
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp_amp.sp

.param error=0 enable=1
.param tref=8n tedge=20p tstart=1n

Vsupply vdd 0 {vdd}

* Enable
* en stays low for the first 0.3 ns, so both flip-flops start cleared and
* the first edges pair up the right way round.
Ven en_src 0 pwl(0 0 0.3n 0 0.32n {enable*vdd})
Ren en_src en 1k
Cw_en en 0 {cwire}

* Reference and feedback, each through 1 kOhm with 20 ps edges
* fb is late by error ps, so a positive error asks for up.
Vref ref_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_src ref 1k
Cw_ref ref 0 {cwire}
Vfb fb_src 0 pulse(0 {vdd} {tstart+error*1p} {tedge} {tedge} {tref/2-tedge} {tref})
Rfb fb_src fb 1k
Cw_fb fb 0 {cwire}

Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* Pump at code 8, vctrl held at mid-supply
Vcode0 icp0 0 0
Vcode1 icp1 0 0
Vcode2 icp2 0 0
Vcode3 icp3 0 {vdd}
Xbias ibcp ibamp vmid vdd 0 bias
Xcp up upb dn dnb icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp
Xamp vctrl vbuf nbias ibamp vdd 0 cp_amp
Vforce force 0 {vdd/2}
Rforce force vctrl 10

.control
* The default solver, not KLU, because KLU lost the operating point of the
* pump's bias at ss and -40 C.
option method=trap

set tags = ( m100 m10 0 p10 p100 )
set errors = ( -100 -10 0 10 100 )
let reset_ps = -1
let track_err_ps = 0
let skew_ps = 0
let widths = vector(5)

* Width against phase error
* Three reference cycles, measured on the third.
let case = 1
foreach e $errors
  alterparam error = $e
  alterparam enable = 1
  reset
  option method=trap
  tran 1p 20n 0 1p
  let tend = time[length(time)-1]
  if tend < 19.99n
    echo "Error: run at $e ps stopped at $&tend"
  end
  let vhalf = 0.5*v(vdd)[0]
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let upb_fall = -1
  let upb_rise = -1
  let dnb_fall = -1
  let dnb_rise = -1
  meas tran up_rise when v(up)=$&vhalf rise=1 from=16.5n
  meas tran up_fall when v(up)=$&vhalf fall=1 from=16.5n
  meas tran dn_rise when v(dn)=$&vhalf rise=1 from=16.5n
  meas tran dn_fall when v(dn)=$&vhalf fall=1 from=16.5n
  meas tran upb_fall when v(upb)=$&vhalf fall=1 from=16.5n
  meas tran upb_rise when v(upb)=$&vhalf rise=1 from=16.5n
  meas tran dnb_fall when v(dnb)=$&vhalf fall=1 from=16.5n
  meas tran dnb_rise when v(dnb)=$&vhalf rise=1 from=16.5n
  let up_width = (up_fall - up_rise)*1e12
  let dn_width = (dn_fall - dn_rise)*1e12
  if up_rise < 0 | up_fall < 0 | dn_rise < 0 | dn_fall < 0
    echo "Error: missing up or dn pulse at $e ps"
  end
  let err = $e
  let net = up_width - dn_width
  let widths[case-1] = net
  if abs(net - err) > track_err_ps
    let track_err_ps = abs(net - err)
  end
  let skews = vector(4)
  let skews[0] = abs(up_rise - upb_fall)*1e12
  let skews[1] = abs(up_fall - upb_rise)*1e12
  let skews[2] = abs(dn_rise - dnb_fall)*1e12
  let skews[3] = abs(dn_fall - dnb_rise)*1e12
  if vecmax(skews) > skew_ps
    let skew_ps = vecmax(skews)
  end
  if err = 0
    let first_fall = up_fall
    if dn_fall < up_fall
      let first_fall = dn_fall
    end
    let last_rise = up_rise
    if dn_rise > up_rise
      let last_rise = dn_rise
    end
    let reset_ps = (first_fall - last_rise)*1e12
  end
  let case = case + 1
end

* en low, fb 100 ps late
alterparam error = 100
alterparam enable = 0
reset
option method=trap
tran 1p 20n 0 2p
let tend = time[length(time)-1]
if tend < 19.99n
  echo "Error: en-low run stopped at $&tend"
end
meas tran up_peak max v(up) from=1n to=20n
meas tran dn_peak max v(dn) from=1n to=20n
let en_off_mv = up_peak*1e3
if dn_peak > up_peak
  let en_off_mv = dn_peak*1e3
end

echo "reset_ps = $&reset_ps"
let w = widths[0]
echo "net_m100_ps = $&w"
let w = widths[1]
echo "net_m10_ps = $&w"
let w = widths[2]
echo "net_0_ps = $&w"
let w = widths[3]
echo "net_p10_ps = $&w"
let w = widths[4]
echo "net_p100_ps = $&w"
echo "track_err_ps = $&track_err_ps"
echo "skew_ps = $&skew_ps"
echo "en_off_mv = $&en_off_mv"
.endc
.end

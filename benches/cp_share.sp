cp_share: charge left on vctrl by the PFD's reset overlap, with the pump free
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/cp_amp.sp
.include $ROOT/spice/lpf.sp

.param code=7

Vsupply vdd 0 {vdd}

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
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

* Code and preset
Vcode0 icp0 0 {vdd*(code % 2)}
Vcode1 icp1 0 {vdd*(floor(code/2) % 2)}
Vcode2 icp2 0 {vdd*(floor(code/4) % 2)}
Vcode3 icp3 0 {vdd*(floor(code/8) % 2)}
Vpreset preset 0 0

* Pump, amplifier, bias and filter
Xbias ibcp ibamp vmid vdd 0 bias
Xcp up upb dn dnb icp0 icp1 icp2 icp3 ibcp nbias vctrl vbuf vdd 0 cp
Xamp vctrl vbuf nbias ibamp vdd 0 cp_amp
Xlpf vctrl vmid preset vdd 0 lpf
Cw_ibcp ibcp 0 {cwire}
Cw_ibamp ibamp 0 {cwire}
Cw_nbias nbias 0 {cwire}

* Control voltage
* Held at mid-supply through 1 Ohm for the operating point, which did not
* converge at ff with vctrl left on the filter alone, then let go at 2 ns.
Vforce force 0 {vdd/2}
Vrelease release 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Sforce force vctrl release 0 force_switch
.model force_switch sw vt={vdd/2} vh=0.05 ron=1 roff=1e12

.control
option itl1=1000 rshunt=1e11

* Vectors live in the constant plot so that later analyses keep them
let tend = 0
let before_avg = -1
let after_avg = -1
let cs_step_mv = 0

tran 1p 8n
let tend = time[length(time)-1]
if tend < 7.99e-9
  echo "Error: transient stopped at $&tend"
end
meas tran before_avg avg v(vctrl) from=3.7n to=3.9n
meas tran after_avg avg v(vctrl) from=5.4n to=5.6n
if before_avg < 0 | after_avg < 0
  echo "Error: a measure of vctrl failed"
end
let cs_step_mv = (after_avg - before_avg)*1e3
echo "cs_step_mv = $&cs_step_mv"
.endc
.end

DVVC: sign, gain and offset of the five integrators on source-driven pulses
.include $ROOT/spice/dvvc.sp

.param ring_period=1n edge=25p width=100p shift=0

Vsupply vdd 0 {vdd}
Vground vss 0 0
* In reset the joined levels rest on a mid-supply source, as the common-mode
* loop would hold them
Vbus level_bus 0 {vdd/2}
* trim sits where its current into the integrator cancels Rtrim_bias, so
* the bench reads the DVVC's own offset
Vtrim trim 0 0.49

* Enable after 40 ns, sample on the high half of a 125 MHz fb
Ven eq_en_source 0 PULSE(0 {vdd} 40n {edge} {edge} 1 2)
Ren eq_en_source eq_en {1k*rscale}
Vphi phi1_source 0 PULSE(0 {vdd} 0.5n {edge} {edge} {4n-edge} 8n)
Rphi phi1_source phi1 {1k*rscale}

* Edge-detector pulses
* Pulse 1 moves by shift, so period 0 grows and period 1 shrinks by that much.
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

* DVVC j compares period j with period j+3, as in the equalizer
Xdvvc0 pulse0 window0 window_b0 window_b1 window3 window_b3 phi1 eq_en level_bus sum_bus trim hold0a hold0b level0 vdd 0 dvvc
Xdvvc1 pulse1 window1 window_b1 window_b2 window4 window_b4 phi1 eq_en level_bus sum_bus trim hold1a hold1b level1 vdd 0 dvvc
Xdvvc2 pulse2 window2 window_b2 window_b3 window0 window_b0 phi1 eq_en level_bus sum_bus trim hold2a hold2b level2 vdd 0 dvvc
Xdvvc3 pulse3 window3 window_b3 window_b4 window1 window_b1 phi1 eq_en level_bus sum_bus trim hold3a hold3b level3 vdd 0 dvvc
Xdvvc4 pulse4 window4 window_b4 window_b0 window2 window_b2 phi1 eq_en level_bus sum_bus trim hold4a hold4b level4 vdd 0 dvvc

* Loads
* Each hold sees one share switch of an averaging circuit, held open here.
.subckt share_load hold vss
Nshare open vss hold vss nmos_slvt nfin=3
Cw_open open vss {cwire}
.ends share_load
Xload0a hold0a 0 share_load
Xload0b hold0b 0 share_load
Xload1a hold1a 0 share_load
Xload1b hold1b 0 share_load
Xload2a hold2a 0 share_load
Xload2b hold2b 0 share_load
Xload3a hold3a 0 share_load
Xload3b hold3b 0 share_load
Xload4a hold4a 0 share_load
Xload4b hold4b 0 share_load
* Each output level drives the common-mode sense gate of one averaging circuit
.subckt sense_load level vss
Nsense vss level vss vss nmos_lvt nfin=1
.ends sense_load
Xsense0 level0 0 sense_load
Xsense1 level1 0 sense_load
Xsense2 level2 0 sense_load
Xsense3 level3 0 sense_load
Xsense4 level4 0 sense_load
Cw_phi1 phi1 0 {cwire}
Cw_level0 level0 0 {cwire}
Cw_level1 level1 0 {cwire}
Cw_level2 level2 0 {cwire}
Cw_level3 level3 0 {cwire}
Cw_level4 level4 0 {cwire}
Cw_eq_en eq_en 0 {cwire}
Cw_sum_bus sum_bus 0 {cwire}

* The window latches have no DC path, so they start with every window closed
.ic v(window_b0)={vdd} v(window_b1)={vdd} v(window_b2)={vdd} v(window_b3)={vdd} v(window_b4)={vdd}
.options klu

.control
* Holds are read just before phi1 opens, after updates 8 and 13. The
* common-mode feedback settles within 10 ns of the release, and the
* outputs stay close enough that their small leak does not bias the rates.
let early = 63.9n
let late = 103.9n
let rate_zero = vector(5)
let dvvc_current_ua = 0
let rate_shift = vector(5)
let runs = 0

foreach offset 0 2p
  alterparam shift = $offset
  reset
  tran 1p 105n 0 5p uic
  let tend = time[length(time)-1]
  if tend < 104.9n
    echo "Error: run stopped at $&tend"
  end
  if runs = 0
    meas tran supply_current avg i(Vsupply) from=$&early to=$&late > /dev/null
    let dvvc_current_ua = -1e6*supply_current/5
  end
  meas tran h0_early find v(hold0a) at=$&early > /dev/null
  meas tran h0_late find v(hold0a) at=$&late > /dev/null
  meas tran h1_early find v(hold1a) at=$&early > /dev/null
  meas tran h1_late find v(hold1a) at=$&late > /dev/null
  meas tran h2_early find v(hold2a) at=$&early > /dev/null
  meas tran h2_late find v(hold2a) at=$&late > /dev/null
  meas tran h3_early find v(hold3a) at=$&early > /dev/null
  meas tran h3_late find v(hold3a) at=$&late > /dev/null
  meas tran h4_early find v(hold4a) at=$&early > /dev/null
  meas tran h4_late find v(hold4a) at=$&late > /dev/null
  let rate = vector(5)
  let rate[0] = (h0_late - h0_early)/5
  let rate[1] = (h1_late - h1_early)/5
  let rate[2] = (h2_late - h2_early)/5
  let rate[3] = (h3_late - h3_early)/5
  let rate[4] = (h4_late - h4_early)/5
  if runs = 0
    let rate_zero = rate
  else
    let rate_shift = rate
  end
  let runs = runs + 1
end

* Expected period differences for a 2 ps shift of pulse 1, in ps
let expected = vector(5)
let expected[0] = 2
let expected[1] = -2
let expected[2] = -2
let expected[3] = 2
let expected[4] = 0
let change = rate_shift - rate_zero
let gain_sum = change[0]*expected[0] + change[1]*expected[1] + change[2]*expected[2] + change[3]*expected[3]
let dvvc_gain_mv_per_ps = 1e3*gain_sum/16
let sign_ok = (change[0] gt 0)*(change[1] lt 0)*(change[2] lt 0)*(change[3] gt 0)
let offsets = 1e3*rate_zero/dvvc_gain_mv_per_ps
let dvvc_offset_ps = mean(offsets)
let dvvc_offset_spread_ps = vecmax(offsets) - vecmin(offsets)
let dvvc_sign_ok = sign_ok
let dvvc_cross_mv = 1e3*change[4]
echo "dvvc_gain_mv_per_ps = $&dvvc_gain_mv_per_ps"
echo "dvvc_sign_ok = $&dvvc_sign_ok"
echo "dvvc_offset_ps = $&dvvc_offset_ps"
echo "dvvc_offset_spread_ps = $&dvvc_offset_spread_ps"
echo "dvvc_cross_mv = $&dvvc_cross_mv"
echo "dvvc_current_ua = $&dvvc_current_ua"
.endc
.end

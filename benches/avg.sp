Averaging circuit: share and update fractions (beta, alpha) of one update with a parked ring stage on veq
.include $ROOT/spice/avg.sp
.include $ROOT/spice/phigen.sp
.include $ROOT/spice/ring_stage.sp

.param edge=20p step=20m

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vmid vmid 0 {vdd/2}
Ven eq_en 0 {vdd}

* fb high from the start, so phi1 presets the holds; it falls at 1 ns and
* phi2 and phi3 follow. It rises again at 5 ns, which ends phi3, so the
* turn-off charge of the update switches is in the result.
Vfb fb_source 0 PWL(0 {vdd} 1n {vdd} {1n+edge} 0 5n 0 {5n+edge} {vdd})
Rfb fb_source fb {1k*rscale}
Xphases fb phi1 phi2 phi3 vdd vss phigen

* The three levels, through the output resistance of a DVVC. Hold a starts
* step above hold b and hold c.
Vlevel_a level_a_source 0 {vdd/2+step}
Vlevel_b level_b_source 0 {vdd/2}
Vlevel_c level_c_source 0 {vdd/2}
Rlevel_a level_a_source level_a {5k*rscale}
Rlevel_b level_b_source level_b {5k*rscale}
Rlevel_c level_c_source level_c {5k*rscale}
Vbus level_bus 0 {vdd/2}

Xavg level_a level_b level_c phi1 phi2 phi3 eq_en level_bus veq vmid cm_sense cm_tail cm_mirror trim vdd vss avg

* veq drives the tuning pair of a parked ring stage
Vparked_hi parked_hi 0 {vdd}
Vparked_lo parked_lo 0 0
Vctrl vctrl 0 {vdd/2}
Vcoarse vcoarse 0 {vdd/2}
Xstage parked_hi parked_lo outp outn vctrl vcoarse veq parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo parked_lo vdd 0 ring_stage

Cw_veq veq 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_phi1 phi1 0 {cwire}
Cw_phi2 phi2 0 {cwire}
Cw_phi3 phi3 0 {cwire}
Cw_level_a level_a 0 {cwire}
Cw_level_b level_b 0 {cwire}
Cw_level_c level_c 0 {cwire}
Cw_cm_sense cm_sense 0 {cwire}
Cw_cm_tail cm_tail 0 {cwire}
Cw_cm_mirror cm_mirror 0 {cwire}
Cw_trim trim 0 {cwire}

* veq starts at vmid with its holds open
.ic v(veq)={vdd/2} v(xstage.eq_gate)={vdd/2}
.options klu

.control
* The first run steps hold a by step. The second has every hold at veq,
* so veq moves only by the switches' charge.
tran 1p 6n 0 2p
let half = vdd/2
let tend1 = time[length(time)-1]
meas tran phi1_end when v(phi1)=half fall=1 > /dev/null
meas tran phi2_start when v(phi2)=half rise=1 > /dev/null
meas tran phi2_end when v(phi2)=half fall=1 > /dev/null
meas tran phi3_start when v(phi3)=half rise=1 > /dev/null
meas tran phi3_end when v(phi3)=half fall=1 > /dev/null
let before_share = (phi1_end + phi2_start)/2
let after_share = (phi2_end + phi3_start)/2
let after_update = phi3_end + 0.8n
meas tran a0 find v(xavg.hold_a) at=$&before_share > /dev/null
meas tran b0 find v(xavg.hold_b) at=$&before_share > /dev/null
meas tran c0 find v(xavg.hold_c) at=$&before_share > /dev/null
meas tran b1 find v(xavg.hold_b) at=$&after_share > /dev/null
meas tran c1 find v(xavg.hold_c) at=$&after_share > /dev/null
meas tran a1 find v(xavg.hold_a) at=$&after_share > /dev/null
meas tran v0 find v(xstage.eq_gate) at=$&after_share > /dev/null
meas tran v1 find v(xstage.eq_gate) at=$&after_update > /dev/null

* The weights are the nominal hold ratios (2:1:1)
let held_mean = (2*a0 + b0 + c0)/4
let shared_mean = (2*a1 + b1 + c1)/4
let eq_beta = ((b1 - b0)/(held_mean - b0) + (c1 - c0)/(held_mean - c0))/2
let lag_ns = 1e9*(phi3_start - phi1_end)
let veq_step_mv = 1e3*(v1 - v0)
set beta_value = "$&eq_beta"
set lag_value = "$&lag_ns"
set step_value = "$&veq_step_mv"
let shared_step = shared_mean - v0
set shared_step = "$&shared_step"
let held_step = held_mean - v0
set held_step = "$&held_step"
set update_at = "$&after_update"
set share_at = "$&after_share"
let level_mid = v(level_b)[0]
alter vlevel_a dc = $&level_mid

tran 1p 6n 0 2p
let tend2 = time[length(time)-1]
meas tran k0 find v(xstage.eq_gate) at=$share_at > /dev/null
meas tran k1 find v(xstage.eq_gate) at=$update_at > /dev/null
let eq_beta = $beta_value
let veq_kick_mv = 1e3*(k1 - k0)
let eq_alpha = 1e-3*($step_value - veq_kick_mv)/$shared_step
let eq_alpha_beta = 1e-3*($step_value - veq_kick_mv)/$held_step
let lag_ns = $lag_value
let veq_step_mv = $step_value
let end_ns = 1e9*tend2
echo "eq_beta = $&eq_beta"
echo "eq_alpha = $&eq_alpha"
echo "eq_alpha_beta = $&eq_alpha_beta"
echo "update_lag_ns = $&lag_ns"
echo "veq_step_mv = $&veq_step_mv"
echo "veq_kick_mv = $&veq_kick_mv"
echo "end_ns = $&end_ns"
.endc
.end

Phase generator: widths and non-overlap gaps of phi1, phi2, phi3 from a 125 MHz fb
.include $ROOT/spice/phigen.sp

.param period=8n edge=20p

Vsupply vdd 0 {vdd}
Vground vss 0 0
Vswitched switched 0 {vdd/2}

* Divided clock through the divider's source impedance
Vfb fb_source 0 PULSE(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rfb fb_source fb 1k
Cw_fb fb 0 {cwire}

Xphases fb phi1 phi2 phi3 vdd 0 phigen

* Loads
* Copies of the switches each phase drives: ten DVVC samplers on phi1, ten
* share switches on phi2 and five update switches on phi3.
.subckt sample_load gate vss
Nswitch vss gate vss vss nmos_slvt nfin=1
.ends sample_load
.subckt share_load gate vss
Nswitch vss gate vss vss nmos_slvt nfin=3
.ends share_load
.subckt update_load gate vss
Nswitch vss gate vss vss nmos_slvt nfin=4
.ends update_load
Xload1a phi1 switched sample_load
Xload1b phi1 switched sample_load
Xload1c phi1 switched sample_load
Xload1d phi1 switched sample_load
Xload1e phi1 switched sample_load
Xload1f phi1 switched sample_load
Xload1g phi1 switched sample_load
Xload1h phi1 switched sample_load
Xload1i phi1 switched sample_load
Xload1j phi1 switched sample_load
Xload2a phi2 switched share_load
Xload2b phi2 switched share_load
Xload2c phi2 switched share_load
Xload2d phi2 switched share_load
Xload2e phi2 switched share_load
Xload2f phi2 switched share_load
Xload2g phi2 switched share_load
Xload2h phi2 switched share_load
Xload2i phi2 switched share_load
Xload2j phi2 switched share_load
Xload3a phi3 switched update_load
Xload3b phi3 switched update_load
Xload3c phi3 switched update_load
Xload3d phi3 switched update_load
Xload3e phi3 switched update_load
Cw_phi1 phi1 0 {cwire}
Cw_phi2 phi2 0 {cwire}
Cw_phi3 phi3 0 {cwire}

.options klu

.control
tran 1p 26n 0 2p
let tend = time[length(time)-1]
let vhalf = vdd/2
let vlow = 0.1*vdd

* Second full cycle, fb rising at 9 ns and falling at 13 ns. phi3 starts
* high, so its falls are counted one later.
meas tran phi1_up when v(phi1)=vhalf rise=2 > /dev/null
meas tran phi1_down when v(phi1)=vhalf fall=2 > /dev/null
meas tran phi2_up when v(phi2)=vhalf rise=2 > /dev/null
meas tran phi2_down when v(phi2)=vhalf fall=2 > /dev/null
meas tran phi3_up when v(phi3)=vhalf rise=2 > /dev/null
meas tran phi3_down when v(phi3)=vhalf fall=3 > /dev/null
meas tran phi3_prev_down when v(phi3)=vhalf fall=2 > /dev/null

* The strict gaps count from one phase below 10% to the next above 10%
meas tran phi1_up_low when v(phi1)=vlow rise=2 > /dev/null
meas tran phi1_down_low when v(phi1)=vlow fall=2 > /dev/null
meas tran phi2_up_low when v(phi2)=vlow rise=2 > /dev/null
meas tran phi2_down_low when v(phi2)=vlow fall=2 > /dev/null
meas tran phi3_up_low when v(phi3)=vlow rise=2 > /dev/null
meas tran phi3_prev_down_low when v(phi3)=vlow fall=2 > /dev/null

let phi1_width_ns = (phi1_down - phi1_up)*1e9
let phi2_width_ns = (phi2_down - phi2_up)*1e9
let phi3_width_ns = (phi3_down - phi3_up)*1e9
let gap31_ps = (phi1_up - phi3_prev_down)*1e12
let gap12_ps = (phi2_up - phi1_down)*1e12
let gap23_ps = (phi3_up - phi2_down)*1e12
let strict31 = (phi1_up_low - phi3_prev_down_low)*1e12
let strict12 = (phi2_up_low - phi1_down_low)*1e12
let strict23 = (phi3_up_low - phi2_down_low)*1e12
let gap_min_ps = min(min(gap31_ps, gap12_ps), gap23_ps)
let gap_strict_min_ps = min(min(strict31, strict12), strict23)
let end_ns = tend*1e9

echo "end_ns = $&end_ns"
echo "phi1_width_ns = $&phi1_width_ns"
echo "phi2_width_ns = $&phi2_width_ns"
echo "phi3_width_ns = $&phi3_width_ns"
echo "gap31_ps = $&gap31_ps"
echo "gap12_ps = $&gap12_ps"
echo "gap23_ps = $&gap23_ps"
echo "gap_min_ps = $&gap_min_ps"
echo "gap_strict_min_ps = $&gap_strict_min_ps"
.endc
.end

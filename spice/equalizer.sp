* Phase equalizer: five DVVCs, five averaging circuits and the phase generator
.subckt equalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd vss

Xphases fb phi1 phi2 phi3 vdd vss phigen

* DVVCs
* DVVC j compares output period j with period j+2. The pulses of period
* j+1 lie between the two windows, so the window latch closes and opens on
* different pulses.
Xdvvc0 pulse0 pulse1 pulse2 pulse3 eq_en trim cm_mirror level0 level_bus right_bus sum_bus sum_right_bus window_b0 vmid vdd vss dvvc
Xdvvc1 pulse1 pulse2 pulse3 pulse4 eq_en trim cm_mirror level1 level_bus right_bus sum_bus sum_right_bus window_b1 vmid vdd vss dvvc
Xdvvc2 pulse2 pulse3 pulse4 pulse0 eq_en trim cm_mirror level2 level_bus right_bus sum_bus sum_right_bus window_b2 vmid vdd vss dvvc
Xdvvc3 pulse3 pulse4 pulse0 pulse1 eq_en trim cm_mirror level3 level_bus right_bus sum_bus sum_right_bus window_b3 vmid vdd vss dvvc
Xdvvc4 pulse4 pulse0 pulse1 pulse2 eq_en trim cm_mirror level4 level_bus right_bus sum_bus sum_right_bus window_b4 vmid vdd vss dvvc

* Averaging circuits
* Averaging circuit n takes DVVC 3n+2 at half weight and DVVCs 3n+4 and
* 3n+1 at a quarter each (mod 5), so DVVC j feeds stages 2j+1, 2j+2 and
* 2j+3. With the measured sensitivity of the periods to veq this puts
* every loop mode within 5 degrees of the real axis at gains within 6% of
* each other. An equal mean of DVVCs 3n+2 and 3n+4 leaves one mode 81
* degrees off the axis, and equal thirds 27 degrees.
Xavg0 level2 level4 level1 phi1 phi2 phi3 eq_en level_bus veq0 vmid cm_sense cm_tail cm_mirror trim vdd vss avg
Xavg1 level0 level2 level4 phi1 phi2 phi3 eq_en level_bus veq1 vmid cm_sense cm_tail cm_mirror trim vdd vss avg
Xavg2 level3 level0 level2 phi1 phi2 phi3 eq_en level_bus veq2 vmid cm_sense cm_tail cm_mirror trim vdd vss avg
Xavg3 level1 level3 level0 phi1 phi2 phi3 eq_en level_bus veq3 vmid cm_sense cm_tail cm_mirror trim vdd vss avg
Xavg4 level4 level1 level3 phi1 phi2 phi3 eq_en level_bus veq4 vmid cm_sense cm_tail cm_mirror trim vdd vss avg

Cw_phi1 phi1 vss {cwire}
Cw_phi2 phi2 vss {cwire}
Cw_phi3 phi3 vss {cwire}
Cw_trim trim vss {cwire}
Cw_cm_sense cm_sense vss {cwire}
Cw_cm_tail cm_tail vss {cwire}
Cw_cm_mirror cm_mirror vss {cwire}
Cw_level_bus level_bus vss {cwire}
Cw_right_bus right_bus vss {cwire}
Cw_sum_bus sum_bus vss {cwire}
Cw_sum_right_bus sum_right_bus vss {cwire}
Cw_level0 level0 vss {cwire}
Cw_level1 level1 vss {cwire}
Cw_level2 level2 vss {cwire}
Cw_level3 level3 vss {cwire}
Cw_level4 level4 vss {cwire}
Cw_window_b0 window_b0 vss {cwire}
Cw_window_b1 window_b1 vss {cwire}
Cw_window_b2 window_b2 vss {cwire}
Cw_window_b3 window_b3 vss {cwire}
Cw_window_b4 window_b4 vss {cwire}
.ends equalizer

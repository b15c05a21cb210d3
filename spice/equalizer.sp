* Phase equalizer: five DVVCs, five averaging circuits and the phase generator
.subckt equalizer pulse0 pulse1 pulse2 pulse3 pulse4 fb eq_en vmid veq0 veq1 veq2 veq3 veq4 vdd vss

Xphases fb phi1 phi2 phi3 vdd vss phigen

* DVVCs
* DVVC j compares output period j with period j+3 and feeds the averaging
* circuits 2j and 2j+1 (mod 5). This wiring follows the measured veq
* sensitivity of the ring, which moves mainly one period per stage.
Xdvvc0 pulse0 window0 window_b0 window_b1 window3 window_b3 phi1 eq_en level_bus sum_bus trim hold0a hold0b level0 vdd vss dvvc
Xdvvc1 pulse1 window1 window_b1 window_b2 window4 window_b4 phi1 eq_en level_bus sum_bus trim hold1a hold1b level1 vdd vss dvvc
Xdvvc2 pulse2 window2 window_b2 window_b3 window0 window_b0 phi1 eq_en level_bus sum_bus trim hold2a hold2b level2 vdd vss dvvc
Xdvvc3 pulse3 window3 window_b3 window_b4 window1 window_b1 phi1 eq_en level_bus sum_bus trim hold3a hold3b level3 vdd vss dvvc
Xdvvc4 pulse4 window4 window_b4 window_b0 window2 window_b2 phi1 eq_en level_bus sum_bus trim hold4a hold4b level4 vdd vss dvvc

* Averaging circuits
* Each takes one hold capacitor from each of two DVVCs, so the ten holds
* form five separate groups.
Xavg0 hold0a hold2b level0 phi2 phi3 eq_en level_bus vmid veq0 trim cm_mirror vdd vss avg
Xavg1 hold3a hold0b level1 phi2 phi3 eq_en level_bus vmid veq1 trim cm_mirror vdd vss avg
Xavg2 hold1a hold3b level2 phi2 phi3 eq_en level_bus vmid veq2 trim cm_mirror vdd vss avg
Xavg3 hold4a hold1b level3 phi2 phi3 eq_en level_bus vmid veq3 trim cm_mirror vdd vss avg
Xavg4 hold2a hold4b level4 phi2 phi3 eq_en level_bus vmid veq4 trim cm_mirror vdd vss avg

Cw_phi1 phi1 vss {cwire}
Cw_phi2 phi2 vss {cwire}
Cw_phi3 phi3 vss {cwire}
Cw_trim trim vss {cwire}
Cw_cm_mirror cm_mirror vss {cwire}
Cw_level_bus level_bus vss {cwire}
Cw_sum_bus sum_bus vss {cwire}
Cw_level0 level0 vss {cwire}
Cw_level1 level1 vss {cwire}
Cw_level2 level2 vss {cwire}
Cw_level3 level3 vss {cwire}
Cw_level4 level4 vss {cwire}
Cw_window0 window0 vss {cwire}
Cw_window1 window1 vss {cwire}
Cw_window2 window2 vss {cwire}
Cw_window3 window3 vss {cwire}
Cw_window4 window4 vss {cwire}
Cw_window_b0 window_b0 vss {cwire}
Cw_window_b1 window_b1 vss {cwire}
Cw_window_b2 window_b2 vss {cwire}
Cw_window_b3 window_b3 vss {cwire}
Cw_window_b4 window_b4 vss {cwire}
Cw_hold0a hold0a vss {cwire}
Cw_hold0b hold0b vss {cwire}
Cw_hold1a hold1a vss {cwire}
Cw_hold1b hold1b vss {cwire}
Cw_hold2a hold2a vss {cwire}
Cw_hold2b hold2b vss {cwire}
Cw_hold3a hold3a vss {cwire}
Cw_hold3b hold3b vss {cwire}
Cw_hold4a hold4a vss {cwire}
Cw_hold4b hold4b vss {cwire}
.ends equalizer

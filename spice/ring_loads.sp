* Working copy of the ring's loads: what each phase and veq input sees of the multiplier, divider and equalizer

* Pulse load
* The input devices of the combiner and of the two DVVCs that each detector
* drives. A resistor stands in for the devices that restore each drain, so
* the drains swing and the Miller charge on the pulse stays.
.subckt ring_pulse_load pulse vdd vss
Nmerge merged_copy pulse vss vss nmos_lvt nfin=3  $ copy of a combiner pull-down
Rmerge vdd merged_copy {20k*rscale}
Nset_a window_copy_a pulse vss vss nmos_lvt nfin=2  $ copy of a DVVC window set device
Rset_a vdd window_copy_a {20k*rscale}
Nset_b window_copy_b pulse vss vss nmos_lvt nfin=2  $ copy of the other DVVC's set device
Rset_b vdd window_copy_b {20k*rscale}

Cw_merged_copy merged_copy vss {cwire}
Cw_window_copy_a window_copy_a vss {cwire}
Cw_window_copy_b window_copy_b vss {cwire}
.ends ring_pulse_load

* veq hold
* With eq_en low the averaging circuit holds veq at vmid through its reset
* switch and output capacitor. The rest of the circuit is off then.
.subckt ring_veq_hold veq vmid vdd vss
Nreset veq vss vmid vdd pmos_slvt nfin=1  $ copy of the averaging circuit's reset switch, gate at eq_en low
Cout veq vss {10f*cscale}
.ends ring_veq_hold

* All loads of the ring
* The real divider on ph0 is replaced by its clock-load dummy, which copies
* its input inverter, so every phase carries the same load.
.subckt ring_loads ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 veq0 veq1 veq2 veq3 veq4 vmid vdd vss

* Detectors
Xdetect0 ph0 ph1 pulse0 vdd vss edge_det
Xdetect1 ph2 ph3 pulse1 vdd vss edge_det
Xdetect2 ph4 ph5 pulse2 vdd vss edge_det
Xdetect3 ph6 ph7 pulse3 vdd vss edge_det
Xdetect4 ph8 ph9 pulse4 vdd vss edge_det
Xpulse0 pulse0 vdd vss ring_pulse_load
Xpulse1 pulse1 vdd vss ring_pulse_load
Xpulse2 pulse2 vdd vss ring_pulse_load
Xpulse3 pulse3 vdd vss ring_pulse_load
Xpulse4 pulse4 vdd vss ring_pulse_load

* Divider inputs
Xdummy0 ph0 vdd vss div678_dummy
Xdummy1 ph1 vdd vss div678_dummy
Xdummy2 ph2 vdd vss div678_dummy
Xdummy3 ph3 vdd vss div678_dummy
Xdummy4 ph4 vdd vss div678_dummy
Xdummy5 ph5 vdd vss div678_dummy
Xdummy6 ph6 vdd vss div678_dummy
Xdummy7 ph7 vdd vss div678_dummy
Xdummy8 ph8 vdd vss div678_dummy
Xdummy9 ph9 vdd vss div678_dummy

* veq holds
Xhold0 veq0 vmid vdd vss ring_veq_hold
Xhold1 veq1 vmid vdd vss ring_veq_hold
Xhold2 veq2 vmid vdd vss ring_veq_hold
Xhold3 veq3 vmid vdd vss ring_veq_hold
Xhold4 veq4 vmid vdd vss ring_veq_hold

Cw_ph0 ph0 vss {cwire}
Cw_ph1 ph1 vss {cwire}
Cw_ph2 ph2 vss {cwire}
Cw_ph3 ph3 vss {cwire}
Cw_ph4 ph4 vss {cwire}
Cw_ph5 ph5 vss {cwire}
Cw_ph6 ph6 vss {cwire}
Cw_ph7 ph7 vss {cwire}
Cw_ph8 ph8 vss {cwire}
Cw_ph9 ph9 vss {cwire}
Cw_pulse0 pulse0 vss {cwire}
Cw_pulse1 pulse1 vss {cwire}
Cw_pulse2 pulse2 vss {cwire}
Cw_pulse3 pulse3 vss {cwire}
Cw_pulse4 pulse4 vss {cwire}
Cw_veq0 veq0 vss {cwire}
Cw_veq1 veq1 vss {cwire}
Cw_veq2 veq2 vss {cwire}
Cw_veq3 veq3 vss {cwire}
Cw_veq4 veq4 vss {cwire}
.ends ring_loads

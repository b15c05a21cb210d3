* Pump bias currents and the mid-supply reference
.subckt bias ibcp ibamp vmid vdd vss

* Mid-supply divider
* 6 kOhm a side makes vmid a 3 kOhm source, so that C1 and the coarse node,
* 96 pF between them, discharge into it within the preset wait.
Rtop vdd vmid {6k*rscale}
Rbottom vmid vss {6k*rscale}
Cmid vmid vss {2p*cscale}

* Reference amplifier
* The tail is a resistor rather than a mirror of the reference, so the
* amplifier always conducts and the loop has no zero-current state. Each
* input is four gates in parallel and each load sits on its own resistor,
* because the amplifier's offset lands directly on the 0.35 V across Rref.
Nplus0 amp_diode ref amp_tail vss nmos_lvt nfin=1  $ four 1-fin gates a side: offsets average
Nplus1 amp_diode ref amp_tail vss nmos_lvt nfin=1  $ same
Nplus2 amp_diode ref amp_tail vss nmos_lvt nfin=1  $ same
Nplus3 amp_diode ref amp_tail vss nmos_lvt nfin=1  $ same
Nminus0 ngate vmid amp_tail vss nmos_lvt nfin=1  $ same as the plus side
Nminus1 ngate vmid amp_tail vss nmos_lvt nfin=1  $ same
Nminus2 ngate vmid amp_tail vss nmos_lvt nfin=1  $ same
Nminus3 ngate vmid amp_tail vss nmos_lvt nfin=1  $ same
Rload_diode vdd load_diode {200k*rscale}
Nload_diode amp_diode amp_diode load_diode vdd pmos_lvt nfin=1  $ 1 fin over about 0.1 V of resistor: its offset counts for about a quarter
Rload_mirror vdd load_mirror {200k*rscale}
Nload_mirror ngate amp_diode load_mirror vdd pmos_lvt nfin=1  $ same as the diode
Rtail amp_tail vss {120k*rscale}
Cgate ngate vss {2p*cscale}

* Reference current for the amplifier output, vdd/2 across a filter-type resistor
* The pass device is four unit cells, each a two-gate nmos over 68 kOhm x
* rscale (0.1 V), and every output is built from the same cell.
Rref vdd ref {60k*rscale}
Rpass0 pass_source0 vss {68k*rscale}
Npass0_bottom pass_mid0 ngate pass_source0 vss nmos_lvt nfin=1  $ unit cell: 1.46 uA at tt
Npass0_top ref ngate pass_mid0 vss nmos_lvt nfin=1  $ second gate
Rpass1 pass_source1 vss {68k*rscale}
Npass1_bottom pass_mid1 ngate pass_source1 vss nmos_lvt nfin=1  $ unit cell
Npass1_top ref ngate pass_mid1 vss nmos_lvt nfin=1  $ second gate
Rpass2 pass_source2 vss {68k*rscale}
Npass2_bottom pass_mid2 ngate pass_source2 vss nmos_lvt nfin=1  $ unit cell
Npass2_top ref ngate pass_mid2 vss nmos_lvt nfin=1  $ second gate
Rpass3 pass_source3 vss {68k*rscale}
Npass3_bottom pass_mid3 ngate pass_source3 vss nmos_lvt nfin=1  $ unit cell
Npass3_top ref ngate pass_mid3 vss nmos_lvt nfin=1  $ second gate

* Pump reference
* Each unit is a follower with its gate on vmid over a filter-type resistor,
* so it sinks vmid less a threshold across R. That current rises where the
* ring's gain per volt falls (hot, fast, high supply), so Icp x Kf holds
* over process, supply and temperature while Kf alone moves by nearly 3 to
* 1. lvt units alone follow temperature too little and rvt units too much,
* so two of each are used. Single gates, since a two-gate follower has a
* second operating point near vmid at ff and -40 C.
Rcp0 cp_source0 vss {28k*rscale}
Ncp0 ibcp vmid cp_source0 vss nmos_lvt nfin=2  $ lvt unit, 2 fins: 2.76 uA at tt, 77 mV on R
Rcp1 cp_source1 vss {28k*rscale}
Ncp1 ibcp vmid cp_source1 vss nmos_lvt nfin=2  $ same as Ncp0
Rcp2 cp_source2 vss {28k*rscale}
Ncp2 ibcp vmid cp_source2 vss nmos_rvt nfin=4  $ rvt unit: 1.80 uA at tt, 4 fins for a like overdrive share
Rcp3 cp_source3 vss {28k*rscale}
Ncp3 ibcp vmid cp_source3 vss nmos_rvt nfin=4  $ same as Ncp2

* Amplifier output, 1:2
Ramp0 amp_source0 vss {68k*rscale}
Namp0_bottom amp_mid0 ngate amp_source0 vss nmos_lvt nfin=1  $ unit cell
Namp0_top ibamp ngate amp_mid0 vss nmos_lvt nfin=1  $ second gate
Ramp1 amp_source1 vss {68k*rscale}
Namp1_bottom amp_mid1 ngate amp_source1 vss nmos_lvt nfin=1  $ unit cell
Namp1_top ibamp ngate amp_mid1 vss nmos_lvt nfin=1  $ second gate

* Wire loads
Cw_amp_diode amp_diode vss {cwire}
Cw_amp_tail amp_tail vss {cwire}
Cw_load_diode load_diode vss {cwire}
Cw_load_mirror load_mirror vss {cwire}
Cw_ngate ngate vss {cwire}
Cw_ref ref vss {cwire}
Cw_pass_source0 pass_source0 vss {cwire}
Cw_pass_source1 pass_source1 vss {cwire}
Cw_pass_source2 pass_source2 vss {cwire}
Cw_pass_source3 pass_source3 vss {cwire}
Cw_pass_mid0 pass_mid0 vss {cwire}
Cw_pass_mid1 pass_mid1 vss {cwire}
Cw_pass_mid2 pass_mid2 vss {cwire}
Cw_pass_mid3 pass_mid3 vss {cwire}
Cw_cp_source0 cp_source0 vss {cwire}
Cw_cp_source1 cp_source1 vss {cwire}
Cw_cp_source2 cp_source2 vss {cwire}
Cw_cp_source3 cp_source3 vss {cwire}
Cw_amp_source0 amp_source0 vss {cwire}
Cw_amp_source1 amp_source1 vss {cwire}
Cw_amp_mid0 amp_mid0 vss {cwire}
Cw_amp_mid1 amp_mid1 vss {cwire}
.ends bias

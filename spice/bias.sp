* Pump bias currents and the mid-supply reference
.subckt bias ibcp ibamp vmid vdd vss

* Mid-supply divider
Rtop vdd vmid {10k*rscale}
Rbottom vmid vss {10k*rscale}
Cmid vmid vss {2p*cscale}

* Reference amplifier
* The tail is a resistor rather than a mirror of the reference, so the
* amplifier always conducts and the loop has no zero-current state.
Nref_plus amp_diode ref amp_tail vss nmos_lvt nfin=2  $ lvt pair at vdd/2, tail near 0.13 V
Nref_minus pgate vmid amp_tail vss nmos_lvt nfin=2  $ same as the plus side
Nref_diode amp_diode amp_diode vdd vdd pmos_lvt nfin=1  $ 1 fin: 0.6 uA load
Nref_mirror pgate amp_diode vdd vdd pmos_lvt nfin=1  $ 1 fin: 0.6 uA load
Rtail amp_tail vss {120k*rscale}
Cgate pgate vdd {2p*cscale}

* Reference current, vdd/2 across a filter-type resistor
Npass_top ref pgate pass_mid vdd pmos_lvt nfin=8  $ 8 fins, two gates: 5.2 uA, matches the outputs
Npass_bottom pass_mid pgate vdd vdd pmos_lvt nfin=8  $ second gate
Rref ref vss {69.3k*rscale}

* Outputs
Ncp_top ibcp pgate cp_mid vdd pmos_lvt nfin=8  $ 1:1, 5.2 uA into the pump
Ncp_bottom cp_mid pgate vdd vdd pmos_lvt nfin=8  $ second gate
Namp_top ibamp pgate amp_mid vdd pmos_lvt nfin=4  $ 1:2, 2.6 uA into cp_amp
Namp_bottom amp_mid pgate vdd vdd pmos_lvt nfin=4  $ second gate

* Wire loads
Cw_amp_diode amp_diode vss {cwire}
Cw_amp_tail amp_tail vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_ref ref vss {cwire}
Cw_pass_mid pass_mid vss {cwire}
Cw_cp_mid cp_mid vss {cwire}
Cw_amp_mid amp_mid vss {cwire}
.ends bias

* Averaging circuit: shares two hold capacitors onto one stage's veq
.subckt avg hold_a hold_b level phi2 phi3 eq_en level_bus vmid veq trim cm_mirror vdd vss

* Share and update
* veq sees the 100 fF filter inside its ring stage once the filter settles,
* so the share capacitor and the holds are large enough to move veq by a
* useful step in one update.
Nshare_a share phi2 hold_a vss nmos_slvt nfin=3  $ 3 fins: settles 60 fF within a 0.8 ns phi2 at ff
Nshare_b share phi2 hold_b vss nmos_slvt nfin=3  $ 3 fins: same as Nshare_a
Cshare share vss {30f*cscale}
Nupdate veq phi3 share vss nmos_slvt nfin=4  $ 4 fins: well below the 20 kohm of the stage filter
Cout veq vss {10f*cscale}

* Reset
* While eq_en is low veq joins the bus of the joined DVVC integrators, which
* the common-mode loop holds at vmid. veq then has a DC path in reset, and
* the stage's gate leakage is carried by the bus, not by vmid.
Nrest veq eq_en level_bus vdd pmos_slvt nfin=1  $ 1 fin: carries only the leakage of the tuning pair

* Common-mode share
* The five shares join at cm_mirror and trim, so together they form one
* amplifier that compares the mean of the five sense gates with vmid. The
* sense gate follows level through Ccouple above about 1 MHz, which keeps
* the slow share and update steps out of the loop near its crossover, and
* follows veq through Rcouple below that. The loop therefore holds the mean
* of veq[4:0] itself, and the charge injection of the sample, share and
* update switches no longer reaches it. The DVVC offsets make their outputs
* drift together at a constant rate, so trim needs an integral path
* (Cint_cm) besides the proportional one (Rzero). The level ripples by
* some 60 mV at the ring rate, and the sense device would rectify it, so
* it is filtered first.
Rfilter level level_smooth {200k*rscale}
Cfilter level_smooth vss {50f*cscale}
Ccouple level_smooth sense_gate {100f*cscale}
Rcouple veq sense_gate {1.5meg*rscale}
Nsense cm_mirror sense_gate sense_low vss nmos_lvt nfin=1  $ 1 fin: about 1 uA, degenerated for a linear mean
Nref trim vmid ref_low vss nmos_lvt nfin=1  $ 1 fin: matches Nsense
Rsense_low sense_low cm_tail {20k*rscale}
Rref_low ref_low cm_tail {20k*rscale}
Rtail cm_tail vss {30k*rscale}
Nmirror_top mirror_mid cm_mirror vdd vdd pmos_lvt nfin=2  $ 2 fins, two in series: diode for the five sense currents
Nmirror cm_mirror cm_mirror mirror_mid vdd pmos_lvt nfin=2  $ lower half of the diode
Nmirror_out_top out_mid cm_mirror vdd vdd pmos_lvt nfin=2  $ 2 fins, two in series: the long channel keeps the mirror within a few mV
Nmirror_out trim cm_mirror out_mid vdd pmos_lvt nfin=2  $ lower half of the output
Rzero trim cm_int {2.4meg*rscale}
Cint_cm cm_int vss {100f*cscale}
Ctrim trim vss {10f*cscale}

Cw_share share vss {cwire}
Cw_sense_low sense_low vss {cwire}
Cw_ref_low ref_low vss {cwire}
Cw_cm_tail cm_tail vss {cwire}
Cw_cm_int cm_int vss {cwire}
Cw_sense_gate sense_gate vss {cwire}
Cw_level_smooth level_smooth vss {cwire}
Cw_mirror_mid mirror_mid vss {cwire}
Cw_out_mid out_mid vss {cwire}
.ends avg

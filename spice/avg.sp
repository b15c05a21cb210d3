* Averaging circuit: the weighted mean of three DVVC levels onto one stage's veq
.subckt avg level_a level_b level_c phi1 phi2 phi3 eq_en level_bus veq vmid cm_sense cm_tail cm_mirror trim vdd vss

* Sample
* Hold a takes half of the weight and holds b and c a quarter each. The
* three together are about six times the veq node, so one update moves veq
* some 85% of the way to the weighted mean.
Nsample_a hold_a phi1 level_a vss nmos_slvt nfin=2  $ 2 fins: settles 140 fF to 0.1% within phi1 at ss
Nsample_b hold_b phi1 level_b vss nmos_slvt nfin=1  $ 1 fin: half the hold, same time constant
Nsample_c hold_c phi1 level_c vss nmos_slvt nfin=1  $ 1 fin: same as Nsample_b
Chold_a hold_a vss {140f*cscale}
Chold_b hold_b vss {70f*cscale}
Chold_c hold_c vss {70f*cscale}

* Share
Njoin_b hold_a phi2 hold_b vss nmos_slvt nfin=3  $ 3 fins: near mid-rail the gate has little overdrive, and 3 fins complete the share to 4% within phi2 at ss
Njoin_c hold_a phi2 hold_c vss nmos_slvt nfin=3  $ 3 fins: same as Njoin_b

* Update
Nupdate_a veq phi3 hold_a vss nmos_slvt nfin=2  $ 2 fins: same ratio to its hold as the sample switch
Nupdate_b veq phi3 hold_b vss nmos_slvt nfin=1  $ 1 fin: same as Nupdate_a per fF
Nupdate_c veq phi3 hold_c vss nmos_slvt nfin=1  $ 1 fin: same as Nupdate_b

* Reset
* In reset veq joins the bus of the joined DVVC outputs, which the
* common-mode loop holds, so veq and the holds have a DC path and rest at
* the operating value. vmid is never switched onto veq.
Nrest veq eq_en level_bus vdd pmos_slvt nfin=1  $ 1 fin: carries only the leakage of the tuning pair

* Common-mode share
* The five averaging circuits join at cm_sense, cm_tail, cm_mirror and trim,
* so each holds a fifth of one amplifier. cm_sense is the mean of the five
* levels through equal resistors (each circuit senses its level_a, so every
* DVVC counts once), which at DC is the mean of the five veq. The levels are
* sensed rather than veq so that the loop does not wait for the sampled
* update. trim acts on every DVVC integrator alike, and the mirror's diode
* is the DVVCs' trim_ref, where trim sits when the mean is at vmid.
Rsense level_a cm_sense {500k*rscale}
Nsense cm_mirror cm_sense cm_tail vdd pmos_slvt nfin=1  $ 1 fin, slvt: one of five, about 0.5 uA with the tail near 0.55 V
Nref trim vmid cm_tail vdd pmos_slvt nfin=1  $ 1 fin: matches Nsense
Rtail vdd cm_tail {30k*rscale}
Nmirror cm_mirror cm_mirror vss vss nmos_lvt nfin=1  $ 1 fin: diode of the mirror, near 0.27 V, which is the integrators' input level
Nmirror_out trim cm_mirror vss vss nmos_lvt nfin=1  $ 1 fin: output, gain near 20 into the trim resistors

Cw_hold_a hold_a vss {cwire}
Cw_hold_b hold_b vss {cwire}
Cw_hold_c hold_c vss {cwire}
.ends avg

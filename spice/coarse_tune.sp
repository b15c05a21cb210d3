* Slow tuning path from vctrl to the coarse tail of the ring stages
.subckt coarse_tune vctrl vmid preset vcoarse vdd vss

* Low-pass
* The corner near 2.5 kHz lies far below the loop filter's zero near 330 kHz,
* so the loop sees this path only as a slow doublet.
Rcoarse vctrl vcoarse {4meg*rscale}
Ccoarse vcoarse vss {16p*cscale}

* Hold at vmid
* The node is held at vmid while preset is high, which covers the band
* search, so every band count sees the coarse tail at its centre. The
* equalizer enable plays no part, so with the equalizer off the path still
* follows vctrl once the loop runs.
Ninv_p preset_b preset vdd vdd pmos_lvt nfin=1  $ 1 fin: drives only the two switch gates
Ninv_n preset_b preset vss vss nmos_lvt nfin=1  $ 1 fin: same as Ninv_p
Nhold_n vcoarse preset vmid vss nmos_lvt nfin=4  $ 4 fins with Nhold_p: vcoarse reaches vmid within 1 mV in 1 us
Nhold_p vcoarse preset_b vmid vdd pmos_lvt nfin=4  $ 4 fins: passes vmid beside Nhold_n, each near its threshold there

* Wire loads
Cw_preset_b preset_b vss {cwire}
.ends coarse_tune

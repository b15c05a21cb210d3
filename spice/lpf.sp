* Second-order loop filter with preset to vmid
.subckt lpf vctrl vmid preset vdd vss

* R1's noise reaches the ring through its gain per volt, which is greatest
* cold at the low supply, so R1 sets most of the random jitter there. At
* 6 kOhm the model's jitter stays under 5 ps at every crossing of supply and
* temperature; C1 and C2 are scaled with it to hold the zero and the pole,
* and the pump gives twice the current of a 12 kOhm filter to hold the
* bandwidth.

R1 vctrl n1 {6k*rscale}
C1 n1 vss {80p*cscale}
C2 vctrl vss {3p*cscale}

* Preset
* Single devices, not stacks, because a floating stack node between two
* off devices stops the operating point converging at ff.
Npreset_n1 n1 preset vmid vss nmos_lvt nfin=16  $ 16 fins: 0.85 kOhm at tt, small next to the 3 kOhm of vmid
Npreset_vctrl vctrl preset vmid vss nmos_lvt nfin=4  $ 4 fins: C2 only, n1 follows through R1

* Wire loads
Cw_n1 n1 vss {cwire}
.ends lpf

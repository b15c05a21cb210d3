* Second-order loop filter with preset to vmid
.subckt lpf vctrl vmid preset vdd vss

R1 vctrl n1 {12k*rscale}
C1 n1 vss {40p*cscale}
C2 vctrl vss {1.5p*cscale}

* Preset
* Single devices, not stacks, because a floating stack node between two
* off devices stops the operating point converging at ff.
Npreset_n1 n1 preset vmid vss nmos_lvt nfin=8  $ 8 fins: 1.6 kOhm at tt, small next to the 5 kOhm of vmid
Npreset_vctrl vctrl preset vmid vss nmos_lvt nfin=2  $ 2 fins: C2 only, n1 follows through R1

* Wire loads
Cw_n1 n1 vss {cwire}
.ends lpf

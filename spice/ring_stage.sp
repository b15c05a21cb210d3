* Pseudo-differential ring stage, tuned by vctrl, vcoarse, veq and seven band loads
.subckt ring_stage inp inn outp outn vctrl vcoarse veq th1 th2 th3 th4 th5 th6 th7 vdd vss

* Inverters
Nup_p outp inp vdd vdd pmos_lvt nfin=135  $ 135 fins: untuned pull-up, 100 ps rise into the band 3 load at tt
Ndown_p outp inp tail vss nmos_lvt nfin=720  $ 720 fins: strong beside the tail, so the tail sets the fall up to the top of the window when hot
Nup_n outn inn vdd vdd pmos_lvt nfin=135  $ 135 fins: same as Nup_p
Ndown_n outn inn tail vss nmos_lvt nfin=720  $ 720 fins: same as Ndown_p

* Cross-coupled pull-ups
Ncross_p outp outn vdd vdd pmos_lvt nfin=36  $ 36 fins: a quarter of the pull-up, keeps the two sides in antiphase (crossings within 7 ps at tt)
Ncross_n outn outp vdd vdd pmos_lvt nfin=36  $ 36 fins: same as Ncross_p

* Shared tail
* Both sides share one tail, so one set of tuning devices serves both
* falling edges and can be twice as large for the same device count.
Nctrl_top tail vctrl ctrl_mid vss nmos_slvt nfin=220  $ 220 fins, two in series: each band spans 33% or more of its frequency at 125 C, against the 21% step
Nctrl_bottom ctrl_mid vctrl vss vss nmos_slvt nfin=220  $ 220 fins: lower half of the vctrl pair
Neq_top tail eq_gate eq_mid vss nmos_slvt nfin=72  $ 72 fins, two in series: about half the vctrl gain, 5% of delay for 0.1 V
Neq_bottom eq_mid eq_gate vss vss nmos_slvt nfin=72  $ 72 fins: lower half of the veq pair

* Coarse tail
* vcoarse comes from the slow path, which integrates vctrl's distance from
* vmid, and sits at vmid during the band search. Its gain is 1.2 to 1.8
* times that of the vctrl pair, which gives the DC tuning range that holds a
* band over supply and temperature.
Ncoarse_top tail vcoarse coarse_mid vss nmos_slvt nfin=300  $ 300 fins, two in series: the slow path's range for band hold
Ncoarse_bottom coarse_mid vcoarse vss vss nmos_slvt nfin=300  $ 300 fins: lower half of the coarse pair

* Equalizer input filter
* The veq gates kick back about 0.5 fC at every tail edge, which would ripple
* a 10 fF equalizer output by some 30 mV and slow the ring by 2%. The kickback
* lands on a local capacitor behind a resistor instead. The pole near 80 MHz
* lies far above the equalizer loop, but at low frequency the equalizer sees
* the 100 fF.
Rveq veq eq_gate {20k*rscale}
Ceq eq_gate vss {100f*cscale}

* Fixed load
* The load keeps the ring's power where the jitter budget needs it.
Cfixed_p outp vss {405f*cscale}
Cfixed_n outn vss {405f*cscale}

* Band loads
* Load k is 21% of the total load with loads 1 to k-1 on, so each band runs
* 21% slower than the one before. Every switch has 1 fin for each 2 fF of its
* load, which keeps its RC near 11 ps at tt.
Cband_p1 outp band_p1 {109f*cscale}
Cband_n1 outn band_n1 {109f*cscale}
Nswitch_p1 band_p1 th1 vss vss nmos_lvt nfin=54  $ 54 fins: 100 ohm on, 11 ps with 109 fF at tt
Nswitch_n1 band_n1 th1 vss vss nmos_lvt nfin=54  $ 54 fins: same as Nswitch_p1
Cband_p2 outp band_p2 {132f*cscale}
Cband_n2 outn band_n2 {132f*cscale}
Nswitch_p2 band_p2 th2 vss vss nmos_lvt nfin=66  $ 66 fins: 11 ps with 132 fF at tt
Nswitch_n2 band_n2 th2 vss vss nmos_lvt nfin=66  $ 66 fins: same as Nswitch_p2
Cband_p3 outp band_p3 {160f*cscale}
Cband_n3 outn band_n3 {160f*cscale}
Nswitch_p3 band_p3 th3 vss vss nmos_lvt nfin=80  $ 80 fins: 11 ps with 160 fF at tt
Nswitch_n3 band_n3 th3 vss vss nmos_lvt nfin=80  $ 80 fins: same as Nswitch_p3
Cband_p4 outp band_p4 {194f*cscale}
Cband_n4 outn band_n4 {194f*cscale}
Nswitch_p4 band_p4 th4 vss vss nmos_lvt nfin=97  $ 97 fins: 11 ps with 194 fF at tt
Nswitch_n4 band_n4 th4 vss vss nmos_lvt nfin=97  $ 97 fins: same as Nswitch_p4
Cband_p5 outp band_p5 {234f*cscale}
Cband_n5 outn band_n5 {234f*cscale}
Nswitch_p5 band_p5 th5 vss vss nmos_lvt nfin=117  $ 117 fins: 11 ps with 234 fF at tt
Nswitch_n5 band_n5 th5 vss vss nmos_lvt nfin=117  $ 117 fins: same as Nswitch_p5
Cband_p6 outp band_p6 {284f*cscale}
Cband_n6 outn band_n6 {284f*cscale}
Nswitch_p6 band_p6 th6 vss vss nmos_lvt nfin=142  $ 142 fins: 11 ps with 284 fF at tt
Nswitch_n6 band_n6 th6 vss vss nmos_lvt nfin=142  $ 142 fins: same as Nswitch_p6
Cband_p7 outp band_p7 {343f*cscale}
Cband_n7 outn band_n7 {343f*cscale}
Nswitch_p7 band_p7 th7 vss vss nmos_lvt nfin=172  $ 172 fins: 11 ps with 343 fF at tt
Nswitch_n7 band_n7 th7 vss vss nmos_lvt nfin=172  $ 172 fins: same as Nswitch_p7

Cw_tail tail vss {cwire}
Cw_ctrl_mid ctrl_mid vss {cwire}
Cw_eq_mid eq_mid vss {cwire}
Cw_coarse_mid coarse_mid vss {cwire}
Cw_eq_gate eq_gate vss {cwire}
Cw_band_p1 band_p1 vss {cwire}
Cw_band_n1 band_n1 vss {cwire}
Cw_band_p2 band_p2 vss {cwire}
Cw_band_n2 band_n2 vss {cwire}
Cw_band_p3 band_p3 vss {cwire}
Cw_band_n3 band_n3 vss {cwire}
Cw_band_p4 band_p4 vss {cwire}
Cw_band_n4 band_n4 vss {cwire}
Cw_band_p5 band_p5 vss {cwire}
Cw_band_n5 band_n5 vss {cwire}
Cw_band_p6 band_p6 vss {cwire}
Cw_band_n6 band_n6 vss {cwire}
Cw_band_p7 band_p7 vss {cwire}
Cw_band_n7 band_n7 vss {cwire}
.ends ring_stage

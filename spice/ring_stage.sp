* Pseudo-differential ring stage, tuned by vctrl, vcoarse, veq and seven band loads
.subckt ring_stage inp inn outp outn vctrl vcoarse veq th1 th2 th3 th4 th5 th6 th7 vdd vss

* Inverters
Nup_p outp inp vdd vdd pmos_lvt nfin=135  $ 135 fins: untuned pull-up, 100 ps rise into the band 3 load at tt
Ndown_p outp inp tail vss nmos_lvt nfin=360  $ 360 fins: strong beside the tail, so the tail sets the fall
Nup_n outn inn vdd vdd pmos_lvt nfin=135  $ 135 fins: same as Nup_p
Ndown_n outn inn tail vss nmos_lvt nfin=360  $ 360 fins: same as Ndown_p

* Cross-coupled pull-ups
Ncross_p outp outn vdd vdd pmos_lvt nfin=36  $ 36 fins: a quarter of the pull-up, keeps the two sides in antiphase (crossings within 7 ps at tt)
Ncross_n outn outp vdd vdd pmos_lvt nfin=36  $ 36 fins: same as Ncross_p

* Shared tail
* Both sides share one tail, so one set of tuning devices serves both
* falling edges and can be twice as large for the same device count.
Nctrl_top tail vctrl ctrl_mid vss nmos_slvt nfin=120  $ 120 fins, two in series: long channel against flicker noise, Kv at lock as with the former fixed tail
Nctrl_bottom ctrl_mid vctrl vss vss nmos_slvt nfin=120  $ 120 fins: lower half of the vctrl pair
Neq_top tail eq_gate eq_mid vss nmos_slvt nfin=72  $ 72 fins, two in series: about half the vctrl gain, 5% of delay for 0.1 V
Neq_bottom eq_mid eq_gate vss vss nmos_slvt nfin=72  $ 72 fins: lower half of the veq pair

* Coarse tail
* vcoarse is vctrl through a low-pass far below the loop bandwidth, and
* vmid during the band search. At vmid this pair carries the current of the
* former fixed tail, so the band centres stay where they were. Its gain is
* about 2.5 times that of the vctrl pair, which gives the DC tuning range that
* holds a band over supply and temperature.
Ncoarse_top tail vcoarse coarse_mid vss nmos_slvt nfin=300  $ 300 fins, two in series: band centres within 1% of the fixed tail at tt
Ncoarse_bottom coarse_mid vcoarse vss vss nmos_slvt nfin=300  $ 300 fins: lower half of the coarse pair

* Equalizer input filter
* The veq gates kick back about 0.5 fC at every tail edge. The kick lands on
* a local 50 fF behind Rveq, so the ripple stays near 10 mV whether or not
* the averaging circuit's holds are on veq, and the ring's delay does not
* change with the update phases. The holds of an update are several times
* this capacitance.
Rveq veq eq_gate {5k*rscale}
Ceq eq_gate vss {50f*cscale}

* Fixed load
* The load sets the ring power near 3.5 mW at 1 GHz, which the jitter budget needs.
Cfixed_p outp vss {390f*cscale}
Cfixed_n outn vss {390f*cscale}

* Band loads
* Load k is 19% of the total load with loads 1 to k-1 on, so each band runs
* 19% slower than the one before. Every switch has 1 fin for each 2 fF of its
* load, which keeps its RC near 11 ps at tt.
Cband_p1 outp band_p1 {91f*cscale}
Cband_n1 outn band_n1 {91f*cscale}
Nswitch_p1 band_p1 th1 vss vss nmos_lvt nfin=46  $ 46 fins: 116 ohm on, 11 ps with 91 fF at tt
Nswitch_n1 band_n1 th1 vss vss nmos_lvt nfin=46  $ 46 fins: same as Nswitch_p1
Cband_p2 outp band_p2 {109f*cscale}
Cband_n2 outn band_n2 {109f*cscale}
Nswitch_p2 band_p2 th2 vss vss nmos_lvt nfin=55  $ 55 fins: 11 ps with 109 fF at tt
Nswitch_n2 band_n2 th2 vss vss nmos_lvt nfin=55  $ 55 fins: same as Nswitch_p2
Cband_p3 outp band_p3 {129f*cscale}
Cband_n3 outn band_n3 {129f*cscale}
Nswitch_p3 band_p3 th3 vss vss nmos_lvt nfin=65  $ 65 fins: 11 ps with 129 fF at tt
Nswitch_n3 band_n3 th3 vss vss nmos_lvt nfin=65  $ 65 fins: same as Nswitch_p3
Cband_p4 outp band_p4 {154f*cscale}
Cband_n4 outn band_n4 {154f*cscale}
Nswitch_p4 band_p4 th4 vss vss nmos_lvt nfin=77  $ 77 fins: 11 ps with 154 fF at tt
Nswitch_n4 band_n4 th4 vss vss nmos_lvt nfin=77  $ 77 fins: same as Nswitch_p4
Cband_p5 outp band_p5 {183f*cscale}
Cband_n5 outn band_n5 {183f*cscale}
Nswitch_p5 band_p5 th5 vss vss nmos_lvt nfin=92  $ 92 fins: 11 ps with 183 fF at tt
Nswitch_n5 band_n5 th5 vss vss nmos_lvt nfin=92  $ 92 fins: same as Nswitch_p5
Cband_p6 outp band_p6 {218f*cscale}
Cband_n6 outn band_n6 {218f*cscale}
Nswitch_p6 band_p6 th6 vss vss nmos_lvt nfin=109  $ 109 fins: 11 ps with 218 fF at tt
Nswitch_n6 band_n6 th6 vss vss nmos_lvt nfin=109  $ 109 fins: same as Nswitch_p6
Cband_p7 outp band_p7 {259f*cscale}
Cband_n7 outn band_n7 {259f*cscale}
Nswitch_p7 band_p7 th7 vss vss nmos_lvt nfin=130  $ 130 fins: 11 ps with 259 fF at tt
Nswitch_n7 band_n7 th7 vss vss nmos_lvt nfin=130  $ 130 fins: same as Nswitch_p7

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

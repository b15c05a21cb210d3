* Slow tuning path: vctrl integrated against vmid onto the coarse tail of the ring stages
.subckt coarse_tune vctrl vmid preset vcoarse vdd vss

* Transconductor
* Its output current charges Ccoarse, so in lock vcoarse moves until vctrl
* sits back near vmid, and the coarse tail takes up every drift of the ring.
* A weak-inversion pair on a resistor tail gives a unity gain near 2.6 kHz
* with Ccoarse (1.6 to 4.7 kHz over the corners), far below the loop filter's
* zero near 330 kHz. Every device is two gates in series, for a DC gain of 8
* to 40, and the output swings to within 12 mV of the supply and 0.05 to
* 0.17 V of ground.
Nplus_top diode vctrl plus_mid vss nmos_lvt nfin=1  $ 1 fin, two in series: some 7 nA a side keeps the pair in weak inversion
Nplus_bottom plus_mid vctrl tail vss nmos_lvt nfin=1  $ 1 fin: lower half of the vctrl input
Nminus_top vcoarse vmid minus_mid vss nmos_lvt nfin=1  $ 1 fin: same as Nplus_top
Nminus_bottom minus_mid vmid tail vss nmos_lvt nfin=1  $ 1 fin: lower half of the vmid input
Nload_top diode diode load_mid vdd pmos_lvt nfin=1  $ 1 fin, two in series: mirror diode
Nload_bottom load_mid diode vdd vdd pmos_lvt nfin=1  $ 1 fin: upper half of the diode
Nmirror_top vcoarse diode mirror_mid vdd pmos_lvt nfin=1  $ 1 fin: same as Nload_top, sources into vcoarse
Nmirror_bottom mirror_mid diode vdd vdd pmos_lvt nfin=1  $ 1 fin: upper half of the mirror
Rtail tail vss {16meg*rscale}

* Integrating capacitor
Ccoarse vcoarse vss {16p*cscale}

* Hold at vmid
* The node is held at vmid while preset is high, which covers the band
* search, so every band count sees the coarse tail at its centre. The
* switch is a single nmos because vcoarse reaches up to the supply in lock,
* where a pmos beside it would sit at zero gate drive and leak into vmid at
* 125 C.
Nhold vcoarse preset vmid vss nmos_lvt nfin=8  $ 8 fins: vcoarse within 1 mV of vmid about 1 us after preset from either rail

* Wire loads
Cw_diode diode vss {cwire}
Cw_tail tail vss {cwire}
Cw_plus_mid plus_mid vss {cwire}
Cw_minus_mid minus_mid vss {cwire}
Cw_load_mid load_mid vss {cwire}
Cw_mirror_mid mirror_mid vss {cwire}
.ends coarse_tune

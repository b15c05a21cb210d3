* Current-steering charge pump
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 ibias nbias vctrl vbuf vdd vss

* Reference input
Nin ibias ibias in_source vss nmos_lvt nfin=4  $ 4 fins: 1.3 uA a fin, the density of every code leg
Nin_switch in_source vdd vss vss nmos_lvt nfin=4  $ always on: same drop as a code switch

* Code legs
Nleg0 pbias ibias leg0 vss nmos_lvt nfin=2  $ 2 fins: 2.75 uA step
Nleg1 pbias ibias leg1 vss nmos_lvt nfin=4  $ 4 fins: binary weight
Nleg2 pbias ibias leg2 vss nmos_lvt nfin=8  $ 8 fins: binary weight
Nleg3 pbias ibias leg3 vss nmos_lvt nfin=16  $ 16 fins: 22 uA at code 8
Ncode0 leg0 icp0 vss vss nmos_lvt nfin=2  $ fins match the leg, so every leg sees the same drop
Ncode1 leg1 icp1 vss vss nmos_lvt nfin=4  $ fins match the leg
Ncode2 leg2 icp2 vss vss nmos_lvt nfin=8  $ fins match the leg
Ncode3 leg3 icp3 vss vss nmos_lvt nfin=16  $ fins match the leg

* Up source
Npbias_top pbias pbias pbias_mid vdd pmos_lvt nfin=32  $ 32 fins, two gates: near weak inversion, saturated with 0.2 V at ss
Npbias_bottom pbias_mid pbias vdd vdd pmos_lvt nfin=32  $ second gate of the diode
Nup_top tail_up pbias up_mid vdd pmos_lvt nfin=32  $ copy of the diode, 1:1
Nup_bottom up_mid pbias vdd vdd pmos_lvt nfin=32  $ second gate, for matching and flicker noise
Nup_out vctrl upb tail_up vdd pmos_slvt nfin=12  $ 12 fins slvt: 20 mV drop at the top of the window at ss
Nup_idle vbuf up tail_up vdd pmos_slvt nfin=12  $ same as the output switch

* Down bias
* The fixed leg sets most of the down current. cp_amp adds or removes
* current at nbias until the idle branch sits at vctrl, which can only
* happen when down equals up, so threshold offsets in the two sources are
* trimmed out too.
Nfixed_top nbias pbias fixed_mid vdd pmos_lvt nfin=4  $ an eighth of the up source
Nfixed_bottom fixed_mid pbias vdd vdd pmos_lvt nfin=4  $ second gate
Nnbias_top nbias nbias nbias_mid vss nmos_rvt nfin=2  $ rvt diode: nbias near 0.38 V leaves cp_amp room on both halves
Nnbias_bottom nbias_mid nbias vss vss nmos_rvt nfin=2  $ second gate

* Down source
Ndn_out vctrl dn tail_dn vss nmos_slvt nfin=8  $ 8 fins slvt: 20 mV drop at the bottom of the window
Ndn_idle vbuf dnb tail_dn vss nmos_slvt nfin=8  $ same as the output switch
Ndn_top tail_dn nbias dn_mid vss nmos_rvt nfin=16  $ 8 times the diode, two gates for matching and flicker noise
Ndn_bottom dn_mid nbias vss vss nmos_rvt nfin=16  $ second gate

* Wire loads
Cw_in_source in_source vss {cwire}
Cw_leg0 leg0 vss {cwire}
Cw_leg1 leg1 vss {cwire}
Cw_leg2 leg2 vss {cwire}
Cw_leg3 leg3 vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_pbias_mid pbias_mid vss {cwire}
Cw_up_mid up_mid vss {cwire}
Cw_tail_up tail_up vss {cwire}
Cw_fixed_mid fixed_mid vss {cwire}
Cw_nbias_mid nbias_mid vss {cwire}
Cw_tail_dn tail_dn vss {cwire}
Cw_dn_mid dn_mid vss {cwire}
.ends cp

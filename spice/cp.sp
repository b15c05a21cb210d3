* Current-steering charge pump
.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 ibias nbias vctrl vbuf vdd vss

* Reference diode
* ibias is drawn out of four unit cells. A cell is a two-gate pmos of 2
* fins over 27.5 kOhm x rscale, which drops 62 mV at 2.26 uA (tt). The
* resistor takes most of a threshold offset, and it tracks the filter's R,
* so Icp x R holds over the passive spread. A cell carries twice a 1-fin
* cell's current, because the filter's 6 kOhm needs twice the pump current
* of 12 kOhm for the same bandwidth (lpf).
Rdiode0 vdd diode_source0 {27.5k*rscale}
Ndiode0_top diode_mid0 ibias diode_source0 vdd pmos_lvt nfin=2  $ unit cell: 2 fins at 1.13 uA a fin (tt), as far above weak inversion as the 62 mV drop allows
Ndiode0_bottom ibias ibias diode_mid0 vdd pmos_lvt nfin=2  $ second gate, for matching and flicker noise
Rdiode1 vdd diode_source1 {27.5k*rscale}
Ndiode1_top diode_mid1 ibias diode_source1 vdd pmos_lvt nfin=2  $ unit cell: 2 fins at 1.13 uA a fin (tt), as far above weak inversion as the 62 mV drop allows
Ndiode1_bottom ibias ibias diode_mid1 vdd pmos_lvt nfin=2  $ second gate, for matching and flicker noise
Rdiode2 vdd diode_source2 {27.5k*rscale}
Ndiode2_top diode_mid2 ibias diode_source2 vdd pmos_lvt nfin=2  $ unit cell: 2 fins at 1.13 uA a fin (tt), as far above weak inversion as the 62 mV drop allows
Ndiode2_bottom ibias ibias diode_mid2 vdd pmos_lvt nfin=2  $ second gate, for matching and flicker noise
Rdiode3 vdd diode_source3 {27.5k*rscale}
Ndiode3_top diode_mid3 ibias diode_source3 vdd pmos_lvt nfin=2  $ unit cell: 2 fins at 1.13 uA a fin (tt), as far above weak inversion as the 62 mV drop allows
Ndiode3_bottom ibias ibias diode_mid3 vdd pmos_lvt nfin=2  $ second gate, for matching and flicker noise

* Code switches
* Each code bit connects the gates of its group of cells to ibias, or
* pulls them to vdd. The switches carry no current, so they add no drop
* to the cells' 0.2 V of headroom.
Ninvert0_p code_n0 icp0 vdd vdd pmos_lvt nfin=1  $ minimum: static
Ninvert0_n code_n0 icp0 vss vss nmos_lvt nfin=1  $ minimum: static
Nselect0 gate0 code_n0 ibias vdd pmos_lvt nfin=1  $ minimum: no current
Nrelease0 gate0 icp0 vdd vdd pmos_lvt nfin=1  $ minimum: no current
Ninvert1_p code_n1 icp1 vdd vdd pmos_lvt nfin=1  $ minimum: static
Ninvert1_n code_n1 icp1 vss vss nmos_lvt nfin=1  $ minimum: static
Nselect1 gate1 code_n1 ibias vdd pmos_lvt nfin=1  $ minimum: no current
Nrelease1 gate1 icp1 vdd vdd pmos_lvt nfin=1  $ minimum: no current
Ninvert2_p code_n2 icp2 vdd vdd pmos_lvt nfin=1  $ minimum: static
Ninvert2_n code_n2 icp2 vss vss nmos_lvt nfin=1  $ minimum: static
Nselect2 gate2 code_n2 ibias vdd pmos_lvt nfin=1  $ minimum: no current
Nrelease2 gate2 icp2 vdd vdd pmos_lvt nfin=1  $ minimum: no current
Ninvert3_p code_n3 icp3 vdd vdd pmos_lvt nfin=1  $ minimum: static
Ninvert3_n code_n3 icp3 vss vss nmos_lvt nfin=1  $ minimum: static
Nselect3 gate3 code_n3 ibias vdd pmos_lvt nfin=1  $ minimum: no current
Nrelease3 gate3 icp3 vdd vdd pmos_lvt nfin=1  $ minimum: no current

* Up source
* 1, 2, 4 and 8 unit cells, so Icp is the code times 2.26 uA at tt.
Rup0_0 vdd up_source0_0 {27.5k*rscale}
Nup0_0_top up_mid0_0 gate0 up_source0_0 vdd pmos_lvt nfin=2  $ same cell as the diode
Nup0_0_bottom tail_up gate0 up_mid0_0 vdd pmos_lvt nfin=2  $ second gate
Rup1_0 vdd up_source1_0 {27.5k*rscale}
Nup1_0_top up_mid1_0 gate1 up_source1_0 vdd pmos_lvt nfin=2  $ unit cell
Nup1_0_bottom tail_up gate1 up_mid1_0 vdd pmos_lvt nfin=2  $ second gate
Rup1_1 vdd up_source1_1 {27.5k*rscale}
Nup1_1_top up_mid1_1 gate1 up_source1_1 vdd pmos_lvt nfin=2  $ unit cell
Nup1_1_bottom tail_up gate1 up_mid1_1 vdd pmos_lvt nfin=2  $ second gate
Rup2_0 vdd up_source2_0 {27.5k*rscale}
Nup2_0_top up_mid2_0 gate2 up_source2_0 vdd pmos_lvt nfin=2  $ unit cell
Nup2_0_bottom tail_up gate2 up_mid2_0 vdd pmos_lvt nfin=2  $ second gate
Rup2_1 vdd up_source2_1 {27.5k*rscale}
Nup2_1_top up_mid2_1 gate2 up_source2_1 vdd pmos_lvt nfin=2  $ unit cell
Nup2_1_bottom tail_up gate2 up_mid2_1 vdd pmos_lvt nfin=2  $ second gate
Rup2_2 vdd up_source2_2 {27.5k*rscale}
Nup2_2_top up_mid2_2 gate2 up_source2_2 vdd pmos_lvt nfin=2  $ unit cell
Nup2_2_bottom tail_up gate2 up_mid2_2 vdd pmos_lvt nfin=2  $ second gate
Rup2_3 vdd up_source2_3 {27.5k*rscale}
Nup2_3_top up_mid2_3 gate2 up_source2_3 vdd pmos_lvt nfin=2  $ unit cell
Nup2_3_bottom tail_up gate2 up_mid2_3 vdd pmos_lvt nfin=2  $ second gate
Rup3_0 vdd up_source3_0 {27.5k*rscale}
Nup3_0_top up_mid3_0 gate3 up_source3_0 vdd pmos_lvt nfin=2  $ unit cell
Nup3_0_bottom tail_up gate3 up_mid3_0 vdd pmos_lvt nfin=2  $ second gate
Rup3_1 vdd up_source3_1 {27.5k*rscale}
Nup3_1_top up_mid3_1 gate3 up_source3_1 vdd pmos_lvt nfin=2  $ unit cell
Nup3_1_bottom tail_up gate3 up_mid3_1 vdd pmos_lvt nfin=2  $ second gate
Rup3_2 vdd up_source3_2 {27.5k*rscale}
Nup3_2_top up_mid3_2 gate3 up_source3_2 vdd pmos_lvt nfin=2  $ unit cell
Nup3_2_bottom tail_up gate3 up_mid3_2 vdd pmos_lvt nfin=2  $ second gate
Rup3_3 vdd up_source3_3 {27.5k*rscale}
Nup3_3_top up_mid3_3 gate3 up_source3_3 vdd pmos_lvt nfin=2  $ unit cell
Nup3_3_bottom tail_up gate3 up_mid3_3 vdd pmos_lvt nfin=2  $ second gate
Rup3_4 vdd up_source3_4 {27.5k*rscale}
Nup3_4_top up_mid3_4 gate3 up_source3_4 vdd pmos_lvt nfin=2  $ unit cell
Nup3_4_bottom tail_up gate3 up_mid3_4 vdd pmos_lvt nfin=2  $ second gate
Rup3_5 vdd up_source3_5 {27.5k*rscale}
Nup3_5_top up_mid3_5 gate3 up_source3_5 vdd pmos_lvt nfin=2  $ unit cell
Nup3_5_bottom tail_up gate3 up_mid3_5 vdd pmos_lvt nfin=2  $ second gate
Rup3_6 vdd up_source3_6 {27.5k*rscale}
Nup3_6_top up_mid3_6 gate3 up_source3_6 vdd pmos_lvt nfin=2  $ unit cell
Nup3_6_bottom tail_up gate3 up_mid3_6 vdd pmos_lvt nfin=2  $ second gate
Rup3_7 vdd up_source3_7 {27.5k*rscale}
Nup3_7_top up_mid3_7 gate3 up_source3_7 vdd pmos_lvt nfin=2  $ unit cell
Nup3_7_bottom tail_up gate3 up_mid3_7 vdd pmos_lvt nfin=2  $ second gate
Nup_out vctrl upb tail_up vdd pmos_slvt nfin=24  $ 24 fins slvt: little drop at the top of the window, where headroom is short
Nup_idle vbuf up tail_up vdd pmos_slvt nfin=24  $ same as the output switch

* Down bias
* One unit cell feeds the down-source diode. cp_amp adds or removes
* current at nbias until the idle branch sits at vctrl, which can only
* happen when down equals up, so every offset in the down path is
* trimmed out.
Rfeed vdd feed_source {27.5k*rscale}
Nfeed_top feed_mid ibias feed_source vdd pmos_lvt nfin=2  $ unit cell: the diode gets one code step
Nfeed_bottom nbias ibias feed_mid vdd pmos_lvt nfin=2  $ second gate
Nnbias_top nbias nbias nbias_mid vss nmos_rvt nfin=2  $ rvt diode: nbias near 0.38 V leaves cp_amp room on both halves
Nnbias_bottom nbias_mid nbias vss vss nmos_rvt nfin=2  $ second gate

* Down code switches
Nselect_dn0 gate_dn0 icp0 nbias vss nmos_lvt nfin=1  $ minimum: no current
Nrelease_dn0 gate_dn0 code_n0 vss vss nmos_lvt nfin=1  $ minimum: no current
Nselect_dn1 gate_dn1 icp1 nbias vss nmos_lvt nfin=1  $ minimum: no current
Nrelease_dn1 gate_dn1 code_n1 vss vss nmos_lvt nfin=1  $ minimum: no current
Nselect_dn2 gate_dn2 icp2 nbias vss nmos_lvt nfin=1  $ minimum: no current
Nrelease_dn2 gate_dn2 code_n2 vss vss nmos_lvt nfin=1  $ minimum: no current
Nselect_dn3 gate_dn3 icp3 nbias vss nmos_lvt nfin=1  $ minimum: no current
Nrelease_dn3 gate_dn3 code_n3 vss vss nmos_lvt nfin=1  $ minimum: no current

* Down source
* 1, 2, 4 and 8 copies of the diode, so the trim needed at nbias stays
* small at every code. No resistors here: the trim removes their offsets,
* and the cells keep all of the 0.2 V at the bottom of the window.
Ndn0_0_top tail_dn gate_dn0 dn_mid0_0 vss nmos_rvt nfin=2  $ same as the diode
Ndn0_0_bottom dn_mid0_0 gate_dn0 vss vss nmos_rvt nfin=2  $ second gate
Ndn1_0_top tail_dn gate_dn1 dn_mid1_0 vss nmos_rvt nfin=2  $ unit cell
Ndn1_0_bottom dn_mid1_0 gate_dn1 vss vss nmos_rvt nfin=2  $ second gate
Ndn1_1_top tail_dn gate_dn1 dn_mid1_1 vss nmos_rvt nfin=2  $ unit cell
Ndn1_1_bottom dn_mid1_1 gate_dn1 vss vss nmos_rvt nfin=2  $ second gate
Ndn2_0_top tail_dn gate_dn2 dn_mid2_0 vss nmos_rvt nfin=2  $ unit cell
Ndn2_0_bottom dn_mid2_0 gate_dn2 vss vss nmos_rvt nfin=2  $ second gate
Ndn2_1_top tail_dn gate_dn2 dn_mid2_1 vss nmos_rvt nfin=2  $ unit cell
Ndn2_1_bottom dn_mid2_1 gate_dn2 vss vss nmos_rvt nfin=2  $ second gate
Ndn2_2_top tail_dn gate_dn2 dn_mid2_2 vss nmos_rvt nfin=2  $ unit cell
Ndn2_2_bottom dn_mid2_2 gate_dn2 vss vss nmos_rvt nfin=2  $ second gate
Ndn2_3_top tail_dn gate_dn2 dn_mid2_3 vss nmos_rvt nfin=2  $ unit cell
Ndn2_3_bottom dn_mid2_3 gate_dn2 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_0_top tail_dn gate_dn3 dn_mid3_0 vss nmos_rvt nfin=2  $ unit cell
Ndn3_0_bottom dn_mid3_0 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_1_top tail_dn gate_dn3 dn_mid3_1 vss nmos_rvt nfin=2  $ unit cell
Ndn3_1_bottom dn_mid3_1 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_2_top tail_dn gate_dn3 dn_mid3_2 vss nmos_rvt nfin=2  $ unit cell
Ndn3_2_bottom dn_mid3_2 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_3_top tail_dn gate_dn3 dn_mid3_3 vss nmos_rvt nfin=2  $ unit cell
Ndn3_3_bottom dn_mid3_3 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_4_top tail_dn gate_dn3 dn_mid3_4 vss nmos_rvt nfin=2  $ unit cell
Ndn3_4_bottom dn_mid3_4 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_5_top tail_dn gate_dn3 dn_mid3_5 vss nmos_rvt nfin=2  $ unit cell
Ndn3_5_bottom dn_mid3_5 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_6_top tail_dn gate_dn3 dn_mid3_6 vss nmos_rvt nfin=2  $ unit cell
Ndn3_6_bottom dn_mid3_6 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn3_7_top tail_dn gate_dn3 dn_mid3_7 vss nmos_rvt nfin=2  $ unit cell
Ndn3_7_bottom dn_mid3_7 gate_dn3 vss vss nmos_rvt nfin=2  $ second gate
Ndn_out vctrl dn tail_dn vss nmos_slvt nfin=16  $ 16 fins slvt: little drop at the bottom of the window
Ndn_idle vbuf dnb tail_dn vss nmos_slvt nfin=16  $ same as the output switch

* Wire loads
Cw_diode_source0 diode_source0 vss {cwire}
Cw_diode_mid0 diode_mid0 vss {cwire}
Cw_diode_source1 diode_source1 vss {cwire}
Cw_diode_mid1 diode_mid1 vss {cwire}
Cw_diode_source2 diode_source2 vss {cwire}
Cw_diode_mid2 diode_mid2 vss {cwire}
Cw_diode_source3 diode_source3 vss {cwire}
Cw_diode_mid3 diode_mid3 vss {cwire}
Cw_code_n0 code_n0 vss {cwire}
Cw_gate0 gate0 vss {cwire}
Cw_gate_dn0 gate_dn0 vss {cwire}
Cw_code_n1 code_n1 vss {cwire}
Cw_gate1 gate1 vss {cwire}
Cw_gate_dn1 gate_dn1 vss {cwire}
Cw_code_n2 code_n2 vss {cwire}
Cw_gate2 gate2 vss {cwire}
Cw_gate_dn2 gate_dn2 vss {cwire}
Cw_code_n3 code_n3 vss {cwire}
Cw_gate3 gate3 vss {cwire}
Cw_gate_dn3 gate_dn3 vss {cwire}
Cw_up_source0_0 up_source0_0 vss {cwire}
Cw_up_mid0_0 up_mid0_0 vss {cwire}
Cw_up_source1_0 up_source1_0 vss {cwire}
Cw_up_mid1_0 up_mid1_0 vss {cwire}
Cw_up_source1_1 up_source1_1 vss {cwire}
Cw_up_mid1_1 up_mid1_1 vss {cwire}
Cw_up_source2_0 up_source2_0 vss {cwire}
Cw_up_mid2_0 up_mid2_0 vss {cwire}
Cw_up_source2_1 up_source2_1 vss {cwire}
Cw_up_mid2_1 up_mid2_1 vss {cwire}
Cw_up_source2_2 up_source2_2 vss {cwire}
Cw_up_mid2_2 up_mid2_2 vss {cwire}
Cw_up_source2_3 up_source2_3 vss {cwire}
Cw_up_mid2_3 up_mid2_3 vss {cwire}
Cw_up_source3_0 up_source3_0 vss {cwire}
Cw_up_mid3_0 up_mid3_0 vss {cwire}
Cw_up_source3_1 up_source3_1 vss {cwire}
Cw_up_mid3_1 up_mid3_1 vss {cwire}
Cw_up_source3_2 up_source3_2 vss {cwire}
Cw_up_mid3_2 up_mid3_2 vss {cwire}
Cw_up_source3_3 up_source3_3 vss {cwire}
Cw_up_mid3_3 up_mid3_3 vss {cwire}
Cw_up_source3_4 up_source3_4 vss {cwire}
Cw_up_mid3_4 up_mid3_4 vss {cwire}
Cw_up_source3_5 up_source3_5 vss {cwire}
Cw_up_mid3_5 up_mid3_5 vss {cwire}
Cw_up_source3_6 up_source3_6 vss {cwire}
Cw_up_mid3_6 up_mid3_6 vss {cwire}
Cw_up_source3_7 up_source3_7 vss {cwire}
Cw_up_mid3_7 up_mid3_7 vss {cwire}
Cw_tail_up tail_up vss {cwire}
Cw_feed_source feed_source vss {cwire}
Cw_feed_mid feed_mid vss {cwire}
Cw_nbias_mid nbias_mid vss {cwire}
Cw_dn_mid0_0 dn_mid0_0 vss {cwire}
Cw_dn_mid1_0 dn_mid1_0 vss {cwire}
Cw_dn_mid1_1 dn_mid1_1 vss {cwire}
Cw_dn_mid2_0 dn_mid2_0 vss {cwire}
Cw_dn_mid2_1 dn_mid2_1 vss {cwire}
Cw_dn_mid2_2 dn_mid2_2 vss {cwire}
Cw_dn_mid2_3 dn_mid2_3 vss {cwire}
Cw_dn_mid3_0 dn_mid3_0 vss {cwire}
Cw_dn_mid3_1 dn_mid3_1 vss {cwire}
Cw_dn_mid3_2 dn_mid3_2 vss {cwire}
Cw_dn_mid3_3 dn_mid3_3 vss {cwire}
Cw_dn_mid3_4 dn_mid3_4 vss {cwire}
Cw_dn_mid3_5 dn_mid3_5 vss {cwire}
Cw_dn_mid3_6 dn_mid3_6 vss {cwire}
Cw_dn_mid3_7 dn_mid3_7 vss {cwire}
Cw_tail_dn tail_dn vss {cwire}
.ends cp

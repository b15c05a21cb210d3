* Non-overlapping phi1, phi2, phi3 from the divided clock
.subckt phigen fb phi1 phi2 phi3 vdd vss

* Input buffer
Nin_p fb_b fb vdd vdd pmos_lvt nfin=2  $ 2 fins: light load on the divider output
Nin_n fb_b fb vss vss nmos_lvt nfin=1  $ 1 fin: balanced against the 2-fin pull-up
Nbuf_p fb_buf fb_b vdd vdd pmos_lvt nfin=2  $ 2 fins: drives the first delay and the phi3 gate
Nbuf_n fb_buf fb_b vss vss nmos_lvt nfin=1  $ 1 fin: balanced against the 2-fin pull-up

* Gap delay
Rgap1 fb_buf slow1 {20k*rscale}
Cgap1 slow1 vss {5f*cscale}
Ngap1a_p late1_b slow1 vdd vdd pmos_lvt nfin=1  $ 1 fin: small, so the slow ramp draws little crowbar current
Ngap1a_n late1_b slow1 vss vss nmos_lvt nfin=1  $ 1 fin: same as the pull-up
Ngap1b_p late1 late1_b vdd vdd pmos_lvt nfin=2  $ 2 fins: restores a sharp edge
Ngap1b_n late1 late1_b vss vss nmos_lvt nfin=1  $ 1 fin: balanced against the 2-fin pull-up

* Share delay
* Sets the length of phi2, about 0.35 ns at tt. phi2 only joins the holds,
* and every ns of it delays the update.
Rshare slow2 late1 {30k*rscale}
Cshare slow2 vss {15f*cscale}
Nshare_a_p late2_b slow2 vdd vdd pmos_lvt nfin=1  $ 1 fin: small, so the slow ramp draws little crowbar current
Nshare_a_n late2_b slow2 vss vss nmos_lvt nfin=1  $ 1 fin: same as the pull-up
Nshare_b_p late2 late2_b vdd vdd pmos_lvt nfin=2  $ 2 fins: restores a sharp edge
Nshare_b_n late2 late2_b vss vss nmos_lvt nfin=1  $ 1 fin: balanced against the 2-fin pull-up

* Second gap delay
Rgap3 late2 slow3 {20k*rscale}
Cgap3 slow3 vss {5f*cscale}
Ngap3a_p late3_b slow3 vdd vdd pmos_lvt nfin=1  $ 1 fin: same as the first gap delay
Ngap3a_n late3_b slow3 vss vss nmos_lvt nfin=1  $ 1 fin: same as the first gap delay
Ngap3b_p late3 late3_b vdd vdd pmos_lvt nfin=2  $ 2 fins: restores a sharp edge
Ngap3b_n late3 late3_b vss vss nmos_lvt nfin=1  $ 1 fin: balanced against the 2-fin pull-up

* phi1 = fb and late1
Nphi1_pa phi1_mid fb_b vdd vdd pmos_lvt nfin=4  $ 4 fins, two in series: drives ten sample switches
Nphi1_pb phi1 late1_b phi1_mid vdd pmos_lvt nfin=4  $ 4 fins: lower half of the series pull-up
Nphi1_na phi1 fb_b vss vss nmos_lvt nfin=2  $ 2 fins: fast turn-off, which opens the gap
Nphi1_nb phi1 late1_b vss vss nmos_lvt nfin=2  $ 2 fins: same as Nphi1_na

* phi2 = late1 low and late2 high
Nphi2_pa phi2_mid late1 vdd vdd pmos_lvt nfin=4  $ 4 fins, two in series: drives ten share switches
Nphi2_pb phi2 late2_b phi2_mid vdd pmos_lvt nfin=4  $ 4 fins: lower half of the series pull-up
Nphi2_na phi2 late1 vss vss nmos_lvt nfin=2  $ 2 fins: fast turn-off
Nphi2_nb phi2 late2_b vss vss nmos_lvt nfin=2  $ 2 fins: same as Nphi2_na

* phi3 = fb low and late3 low
Nphi3_pa phi3_mid fb_buf vdd vdd pmos_lvt nfin=4  $ 4 fins, two in series: drives five update switches
Nphi3_pb phi3 late3 phi3_mid vdd pmos_lvt nfin=4  $ 4 fins: lower half of the series pull-up
Nphi3_na phi3 fb_buf vss vss nmos_lvt nfin=2  $ 2 fins: fast turn-off
Nphi3_nb phi3 late3 vss vss nmos_lvt nfin=2  $ 2 fins: same as Nphi3_na

Cw_fb_b fb_b vss {cwire}
Cw_fb_buf fb_buf vss {cwire}
Cw_slow1 slow1 vss {cwire}
Cw_late1_b late1_b vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_slow2 slow2 vss {cwire}
Cw_late2_b late2_b vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_slow3 slow3 vss {cwire}
Cw_late3_b late3_b vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_phi1_mid phi1_mid vss {cwire}
Cw_phi2_mid phi2_mid vss {cwire}
Cw_phi3_mid phi3_mid vss {cwire}
.ends phigen

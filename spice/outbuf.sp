* Clock-spine driver
.subckt outbuf in out vdd vss

Nmp1 stage1 in vdd vdd pmos_lvt nfin=4  $ 4 fins: light load on the combiner
Nmn1 stage1 in vss vss nmos_lvt nfin=3  $ 3 fins: P/N near 1.1 keeps rise and fall equal
Nmp2 stage2 stage1 vdd vdd pmos_lvt nfin=14  $ 14 fins: taper of about 4
Nmn2 stage2 stage1 vss vss nmos_lvt nfin=12  $ 12 fins: taper of about 4
Nmp3 stage3 stage2 vdd vdd pmos_lvt nfin=54  $ 54 fins: taper of about 4
Nmn3 stage3 stage2 vss vss nmos_lvt nfin=48  $ 48 fins: taper of about 4
Nmp4 out stage3 vdd vdd pmos_lvt nfin=216  $ 216 fins: 28 ps rise (20-80%) into 240 fF at ss
Nmn4 out stage3 vss vss nmos_lvt nfin=192  $ 192 fins: fall matched to the rise

Cw_stage1 stage1 vss {cwire}
Cw_stage2 stage2 vss {cwire}
Cw_stage3 stage3 vss {cwire}
.ends outbuf

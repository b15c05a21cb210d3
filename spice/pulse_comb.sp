* Pulse combiner, equal path from every input
.subckt pulse_comb p0 p1 p2 p3 p4 out vdd vss

* Parallel pull-downs
* The five pulses never overlap, so we merge them with five identical
* pull-downs on one node and a single shared load. A stacked NOR5 was not used
* because each input would sit at its own height in the PMOS stack and get its
* own delay, and that error lies outside the equalizer.
Nmn0 merged_b p0 vss vss nmos_lvt nfin=3  $ 3 fins: 5 ps fall against the load
Nmn1 merged_b p1 vss vss nmos_lvt nfin=3  $ 3 fins: same as p0
Nmn2 merged_b p2 vss vss nmos_lvt nfin=3  $ 3 fins: same as p0
Nmn3 merged_b p3 vss vss nmos_lvt nfin=3  $ 3 fins: same as p0
Nmn4 merged_b p4 vss vss nmos_lvt nfin=3  $ 3 fins: same as p0

* Shared load
* The load is always on, so merged_b only falls to about 60 mV during a pulse
* and draws about 40 uA while it is low.
Nmpl merged_b vss vdd vdd pmos_lvt nfin=1  $ 1 fin: weak enough for a 60 mV low level

* Output inverter
Nmpo out merged_b vdd vdd pmos_lvt nfin=3  $ 3 fins: drives the first outbuf stage
Nmno out merged_b vss vss nmos_lvt nfin=2  $ 2 fins: threshold near the middle of the merged_b swing

Cw_merged_b merged_b vss {cwire}
.ends pulse_comb

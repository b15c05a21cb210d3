* Edge detector, pulse from a rising to b rising
.subckt edge_det a b pulse vdd vss

* b inverted
Nmpb b_bar b vdd vdd pmos_lvt nfin=2  $ 2 fins: b_bar rises only after the pulse has ended
Nmnb b_bar b vss vss nmos_lvt nfin=4  $ 4 fins: fast b_bar fall, and 6 fins in all like the a input

* nand(a, b_bar)
Nmpa pulse_b a vdd vdd pmos_lvt nfin=3  $ 3 fins: 6 fins on a in all, like the b input
Nmpb2 pulse_b b_bar vdd vdd pmos_lvt nfin=4  $ 4 fins: a fast pulse end makes up for the b inverter
Nmna pulse_b a stack vss nmos_lvt nfin=3  $ 3 fins: placed next to the output because a switches last
Nmnb2 stack b_bar vss vss nmos_lvt nfin=3  $ 3 fins: same as the a device of the stack

* Pulse driver
Nmpo pulse pulse_b vdd vdd pmos_lvt nfin=9  $ 9 fins: 6 ps rise into the combiner and two DVVC inputs
Nmno pulse pulse_b vss vss nmos_lvt nfin=6  $ 6 fins: fall matched to the rise

Cw_b_bar b_bar vss {cwire}
Cw_pulse_b pulse_b vss {cwire}
Cw_stack stack vss {cwire}
.ends edge_det

* Edge-combining multiplier, five detectors into one combiner and the spine driver
.subckt mult ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 pulse0 pulse1 pulse2 pulse3 pulse4 clkout vdd vss

Xdetect0 ph0 ph1 pulse0 vdd vss edge_det
Xdetect1 ph2 ph3 pulse1 vdd vss edge_det
Xdetect2 ph4 ph5 pulse2 vdd vss edge_det
Xdetect3 ph6 ph7 pulse3 vdd vss edge_det
Xdetect4 ph8 ph9 pulse4 vdd vss edge_det

Xcombine pulse0 pulse1 pulse2 pulse3 pulse4 combined vdd vss pulse_comb
Xbuffer combined clkout vdd vss outbuf

Cw_combined combined vss {cwire}
.ends mult

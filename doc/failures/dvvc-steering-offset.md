# DVVC: window edges gave a 20 ps offset

## What was seen

With five DVVCs on equal source-driven periods, every integrator drifted
the same way, by the charge of about 24 ps of period difference each ring
cycle. The window latches and the integrators were working, and a 2 ps
change of one period moved the integrators by the expected amount.

## Cause

Each steering pair was driven by a window signal and its inverted copy,
one gate delay apart. The source pair (pmos, rails casc_p and vdd) and the
sink pair (nmos, rails vss and casc_n) turn on and off at opposite ends of
their gate swings, so at one edge of a window both devices of a pair were
off for 15 to 30 ps and the tail current stopped, while at the other edge
both conducted. The source saw that gap at the start of its window and the
sink at the end of its own, so the two sides measured windows of different
length.

## Fix

Both pairs are now driven between the same two mid-rail levels (0.13 V and
0.53 V at tt) by identical inverters. At the crossing of the two gates every
device conducts, so each pair switches at the crossing, and the two sides
see the same window length. The window inverter was made fast (4 and 3 fins)
to keep the skew between window and window_b near 3 ps. The common offset
fell to about 0.5 ps at tt, and the common-mode trim removes the rest.

# DVVC: the swapping lead nodes turned the amplifier offset into charge

## What was seen

The rebuilt DVVC (one window latch, one source and one sink steered by the
same pass and dump pairs in both windows, one fully differential
integrator) still read offsets that spread by 5.4 ps at tt under the fixed
seed (`make spread-dvvc CORNER=tt` on 83af619, schematic). With no
mismatch the spread was 0.05 ps (`make bench B=dvvc CORNER=tt`, same
commit).

## Cause

We ran the five seeded DVVC copies on ideal pulses in a scratch deck and
kept the offsets on one group of devices at a time. The first stage of the
integrator (Namp and Nfirst) gave 4.4 ps of the 5.4 ps, the window latch
0.6 ps, the source 0.3 ps and every other group less. A 10 mV offset on
Namp_l alone moved the reading by 1.4 ps, and a 10 mV offset on Nfirst_l
by the same amount with the opposite sign, since both run in weak
inversion and have the same transconductance.

The amplifier's input offset holds sum_l and sum_r, and so bucket_l and
bucket_r, a few mV apart. The side switches move lead_p and lead_n from one
bucket to the other twice every ring cycle, and each move carries the lead
capacitance times that difference across. The two leads act as a switched
capacitor resistor of about 300 kOhm between the buckets. Adding 2 fF to
each lead raised the reading for 10 mV on Namp_l from 1.4 ps to 4.6 ps,
which confirms the path. The leads cannot be made much smaller, because
each carries its wire capacitance as well as the pass device and two side
switches.

## Fix

The error is the lead capacitance times the amplifier offset, against the
source current. The input pair and its loads are now 32 one-fin
units a side, which cuts the amplifier offset by more than five, and the source
and the sink run at about 16 uA instead of 8 uA, with twice the integrating
capacitance (16 fF), so the gain stays near 8 mV/ps per update. The tail
was halved to keep the DVVC's own current down. With 16 units the spread under the seed
was 1.8 ps at tt but 2.9 ps at ss (716418c). With 32 units it is 1.27 ps
(tt), 1.94 ps (ss) and 1.50 ps (ff) (`make spread-dvvc` on fcbc364).
Chopping the first stage would remove the path entirely, but each chop
would move the virtual grounds by twice the offset, and the 120 fF
buckets would then ripple the level by tens of mV.

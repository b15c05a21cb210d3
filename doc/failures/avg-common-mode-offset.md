# Averaging circuit: the common-mode loop rang and then held veq 22 mV low

## What was seen

The first common-mode loop sensed the five veq outputs. After the release
of eq_en it rang for several hundred ns. When we sensed the DVVC outputs
(level) instead, the ringing went away, but the mean of veq[4:0] settled
22 mV below vmid at tt, with trim 166 mV below vmid.

## Cause

Sensing veq put the share and update steps, one update of delay each,
inside the loop. The offset had two causes. First, level ripples by about
60 mV at the ring rate, and the sense device rectified that ripple into an
offset of some 15 mV. Second, trim had to sit far from vmid to carry the
common offset of the DVVCs, so the mirror output no longer matched its
diode.

## Fix

The loop now senses level through a 200 kOhm and 50 fF filter. Every DVVC
draws a fixed 50 nA from its y virtual ground (Rtrim_bias), so trim stays
near 0.45 V, where the amplifier has no offset, and the integral path
(Cint_cm) supplies the rest. The mean of veq[4:0] now stays within 7 mV
of vmid at every corner (5.0 mV above it at tt).

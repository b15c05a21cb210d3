# Equalizer: the share of the holds was incomplete at ss

## What was seen

The update deck of the first pass of the direct-sampling averaging circuit
(`python3 -m clockgen.deck benches/avg.sp --corner ss`, on 2ece289) read
`eq_beta` 0.669 at ss, 0.747 at tt and 0.809 at ff. Holds b and c moved only
two thirds of the way to the weighted mean in phi2 at ss. Read as a product
with `eq_alpha` (0.85), that is 0.57, under the 0.7 that the architecture
asks of the update.

## Cause

The join switches were single-fin nmos_slvt devices with their source and
drain near mid-rail, so their gate overdrive is only some 0.3 V at ss, and
phi2 lasts 0.68 ns there. The time constant of one fin against the series
pair of 140 fF and 70 fF was about as long as phi2.

Because charge is conserved in phi2, the weighted mean that reaches `veq`
in phi3 did not depend much on it (the measured `eq_alpha_beta` was 0.849),
but an incomplete share leaves part of the step to phi3's own time
constant and makes the update's two fractions hard to read apart.

## Fix

Njoin_b and Njoin_c have 3 fins each. At 84e0adb `eq_beta` is 0.983, 0.963
and 0.992 at tt, ss and ff, and `eq_alpha_beta` 0.838, 0.838 and 0.832.
The kickback onto `veq` did not change (-0.35 mV at ss with 1, 2 and 3 fins),
since the join switches never touch `veq`.

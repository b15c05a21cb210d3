# Equalizer: the documented mapping was close to unstable on the real ring

## What was seen

The veq sensitivity of the ring, measured at band 3 and tt by stepping each
veq by 50 mV, was put into the discrete model of the equalizer. With the
mapping by stage (avg n takes the DVVCs whose periods contain stage n) and
periods compared with their neighbours, the loop grew slowly at any useful
gain, and a 4 ps stage error had grown past 5 ps after 64 updates.

## Cause

A veq step mainly moves the gap of the next stage, and the gaps after it
move back and forth by a decaying amount, so each veq changes mostly one
output period. With the documented wiring the strongest loop mode sat 60
degrees off the negative real axis, and the lag of the averaging circuits
added enough phase to make it grow.

## Fix

Averaging circuit n now takes the DVVCs whose periods contain stage n+1,
and DVVC j compares period j with period j+3. Every mode then lies within
27 degrees of the negative real axis, and the same model settles a 4 ps
error to 0.8 ps in 64 updates with the present DVVC leak. The Equalizer
section of Blocks and ports gives the new wiring.

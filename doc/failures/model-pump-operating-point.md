# Model bench: pump run found no down current

## What was seen

The first pump run of the model bench gave an up current of 13.8 uA and a
down current of 0.1 nA at tt. At the lowest lock point (0.276 V) the
operating point did not converge at all.

## Cause

The PFD's enable was high from the start, so at the operating point both
`up` and `dn` were on and the idle branch carried no current. `cp_amp` then
drove `nbias` down until the down source was off, and the 1 uF that holds
`vbuf` during the pulses kept it there for the whole run. The failed
operating point needed the 100 GOhm shunt on every node that the pump's own
bench uses (the bench had 1 TOhm).

## Fix

The PFD enable stays low for the first 0.3 ns, as in the PFD and pump
benches, so `cp_amp` settles with both switches idle. The pump decks use
rshunt = 1e11 with itl1 = 1000. Up and down now agree within 0.15% at every
lock point at tt (13.78 and 13.80 uA at 0.404 V).

# DVVC: off-state leakage at ss added a 4 ps offset

## What was seen

The steering pairs, with their drive levels at 0.20 V and 0.50 V, gave
window lengths 4 ps apart between the source and the sink at ss (125 C),
against 0.2 ps at tt. With both windows closed the integrator still drew
55 nA at ss.

## Cause

The off device of each pair sat only a few mV below conduction, because
the on device needed nearly the whole 0.29 V swing at ss. Its leakage at
125 C flows for the 800 ps of the cycle outside the window and differs
between the pmos and nmos pairs.

## Fix

The drive levels were widened to 0.13 V and 0.53 V at tt. The leakage at
ss fell to 9 nA and the common offset at ss to about 2 ps, which the
common-mode trim removes.

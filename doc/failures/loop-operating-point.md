# Loop bench: no operating point for the oscillator core

## What was seen

The first tuning deck (ring, multiplier, equalizer, divider and dummies,
with vctrl from a source) failed its operating point at tt with every node
NaN, after gmin and source stepping. Small changes to the deck (a source
resistor, an initial condition) moved it between converging and failing.

## Cause

Three things stack up at DC. The ring's only DC solution is its metastable
point, where five high-gain stages sit at mid-rail. The TSPC nodes of the
divider and the PFD and the equalizer's hold capacitors have no DC path at
all. And a leak on every node (rshunt) that is large enough to define those
nodes would discharge them during the transient.

## Fix

The loop bench solves the operating point in a run of its own, with the
ring held by one phase pair (ph0 high, ph5 low) and a 10 GOhm leak on every
node, falling back to 1 GOhm. The transient then starts from those node
voltages with uic and a 1 TOhm leak. Holding the phase pair breaks the
ring's loop, so the rest of the ring settles as a chain, and releasing it
starts the ring at full swing.

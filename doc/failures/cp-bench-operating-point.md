# Pump bench operating point at ff

## Seen

With the unit-cell pump, the pump bench's operating point failed at ff (-40 C) whenever the filter was on vctrl through 10 mOhm, and with three copies of the front end in one deck it failed at ff even through 1 Ohm, near `vmid`. Source stepping failed too. A DC sweep of vctrl started below the window did not find its first point at ff.

## Cause

Not found. Each block converged on its own at ff, and so did the idle copy with either one of the two measuring copies.

## Fix

The bench uses one measuring copy, which takes up and down in turn, holds vctrl through 1 Ohm, puts 1 GOhm on every node (under 0.7 nA, 0.05% of a unit cell's current) and allows 3000 iterations for the operating point. It then converges at tt, ss and ff.

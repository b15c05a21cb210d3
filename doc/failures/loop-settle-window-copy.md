# Loop: the settling run found no copy of the phase window under sign-off

## Failure
`make loop CORNER=tt`, which runs the loop bench through `signoff sim`,
stopped in its first settling run with "unknown subckt ...
phase_window_inputs". The same bench run directly (`python3 -m
clockgen.loopbench loop --corner tt`) had passed at every corner.

## Cause
The settling runs carry only the input gates of the phase window, a
subcircuit `phase_window_inputs` that was placed in `spice/phase_window.sp`
beside the cell. Run directly, the bench includes every cell file whole.
Under sign-off the bench gets the netlist that signoff writes from the
listed cells, and that holds only the subcircuit named after each cell, so
the copy was dropped.

## Fix
`phase_window_inputs` now sits in `spice/clockgen.sp`, a level that every
loop deck includes itself. A test in `tests/test_loopbench.py` holds each of
its devices and wire loads to the same line of `phase_window`, so the copy
cannot drift from the cell. Recorded figures at N = 8 now come from
`make loop`, which runs the bench under `signoff sim`.

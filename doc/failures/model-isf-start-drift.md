# Model bench: ISF read against a fitted period came out noisy

## What was seen

The first ISF run kicked `ph0` 24 times, three ring cycles apart, and read
each kick's timing shift as the change of a per-gap offset fitted on one
common period. Neighbouring kicks, 1/24 of a cycle apart in phase, gave
0.098 and -0.053 ps/fC, and the values did not form a smooth curve.

## Cause

Two effects that a common period cannot hold. The ring's period was still
drifting after its start, by about -300 fs a cycle at cycle 5 and tens of
fs a cycle at cycle 20, so each gap's offset carried the drift. A kick also
moves the next two periods back by about half its first step, with a ratio
near 0.44 a cycle, because the amplitude settles slowly, so the edges of a
short gap had not settled.

## Fix

The bench runs the same deck a second time without kicks, side by side,
and reads every shift as the difference of the two runs' edges, on the last
edge before the next kick. The drift cancels exactly. The kicks follow each
other in phase as well as in time, so what a kick has not settled by the
next one lands on its neighbour in phase, 1/20 of a cycle away. The ISF at
tt is now smooth, from -0.22 ps/fC just before `ph0` rises to 0.13 ps/fC
while it is high.

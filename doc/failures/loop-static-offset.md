# Loop: the whole transistor loop locks with a -43 ps phase offset

## Failure
The whole transistor loop over 64 reference cycles at tt (`make loop-full`,
started from the pre-run with a 100 ps step on its first fb edge) settles,
but not to the behavioural settling run's static offset of -9.25 ps. Its
phase error runs from +88.3 ps through zero at cycle 8 to -58.6 ps at
cycle 22, and then lies flat at -42.4 to -42.9 ps over the last twenty
cycles, so lock_error_ps (the last 16 cycles) is 42.9 ps against the
specification's 25 ps lock error. The output runs at 40.0102 times the
reference over the window, so the spur fit gives no figure. The run took
4876 s of CPU for the 64 cycles and 240 s for its pre-run (commit a516d84).

## What was ruled out
The edges are sharp at the PFD (fb 7 ps and ref 12 ps from 20 to 80%), and
the error is -40.9 ps at 0.2 V and -44.8 ps at 0.5 V, so it is not the
threshold at which the bench times the edges. The oscillator core's 15 nA
from vctrl, measured with eq_en low, is the slow path's 4 MOhm carrying
vctrl - vmid while the hold switch ties vcoarse to vmid; with eq_en high
that current is gone.

## Cause
The pre-run and the short run started vcoarse at vmid, where the band
search leaves it, with vctrl 50 mV above it at the lock (0.3997 V at tt).
Once eq_en is high, vcoarse follows vctrl through its low-pass (4 MOhm and
16 pF, 64 us), so all through the run the coarse path sped the ring up at
a steady rate, and a type-II loop tracks a frequency ramp with a constant
phase error. That is the hand-over after the search that the band-hold
document describes: its linear model gives 79 ps at tt for a 93 mV offset
from the band centre, so 43 ps for this 50 mV, which is the offset seen.
The behavioural settling run has no coarse path, so it shows only the
pump's own -9.25 ps.

In the product the hand-over fades over some hundred microseconds after
lock, well inside the lock detector's 1 ns window. A run "started in lock"
must start after it, with vcoarse at vctrl.

## Fix
The loop bench now measures both gains of the chosen band on the ring's
working copies (vctrl, then vcoarse, 20 mV above vmid; Kc/Kf 2.42 at tt,
2.41 at ss and 2.42 at ff), starts the pre-run with vctrl, n1 and vcoarse
at the lock voltage that the band count and both gains predict, moves all
three by one step through both paths for the short run, and runs the
behavioural settling run on the tuning curve shifted to where the lock
sits once vcoarse has followed vctrl (0.3645 V at tt, against 0.3997 V
with vcoarse at vmid). eq_en rises 10 ps after the pre-run's operating
point, so the hold switch has no time to pull vcoarse or vmid.

Runs of the bench at the three corners side by side on 4e765c8
(`python3 -m clockgen.loopbench loop --corner C`):

| Corner | Step for the short run | Phase errors (ps) | held_error_ps | Before |
|---|---|---|---|---|
| tt | +0.066 mV | -12.3, -16.3, -20.7 ... -35.0, -37.0 | 37.0 | 41.1 |
| ss | +1.529 mV | -14.1, -21.7, -32.2 ... -127.8, -144.3 | 144.3 | 170.2 |
| ff | -0.145 mV | -3.9, 1.5, 8.5 ... 24.8, 24.5 | 24.8 | 21.6 |

The steps show that the prediction from the working copies puts the
pre-run within 0.15 mV of the lock at tt and ff. What is left is the
equalizer still settling after the pre-run's three updates (failure note
*Loop: the ten cycles started in lock drift after the equalizer fix*): the
pump's charge per cycle grows steadily at every corner, so the ring's own
frequency is still moving. `make loop-full` has not been run again on this
start, so the whole loop's lock error with the fix is not measured yet.

# Equalizer bench: the tuning at ss found too few ring edges

## What was seen

The equalizer bench of the first pass (`python3 -m clockgen.eqbench
--corner ss`, on the working copy of 2ece289 before the model bench's
tuning deck took (vctrl, vcoarse) pairs) stopped with "tune_b3: 2 ring
edges at vctrl 0.383 V" (build/eqbench_ss.log). After the merge of main the
same bench could not run at all, since it still passed single vctrl values
to the tuning deck.

## Cause

The first tuning run is always at band 3 and had its windows sized for a
ring at 0.55 of the 1 GHz target. At ss band 3 runs at 0.55 to 0.61 of the
target (555 MHz at 0.28 V, 611 MHz at 0.38 V), so the measuring window
held only two or three rising edges, and the run failed depending on where
the edges fell. The bench also tuned vctrl with vcoarse at vmid, which is
the hand-over point after the search and not where the loop settles.

## Fix

The bench now tunes vcoarse with vctrl and veq at vdd/2, which is where
the slow path leaves the ring once the loop has settled, with (vctrl,
vcoarse) pairs. Its first run is sized for a ring at 0.4 of the target.
At 84e0adb it tunes band 0 at ss (vcoarse 0.331 V, 999.8 MHz), band 3 at tt
and band 6 at ff, and reads the matrix at every corner.

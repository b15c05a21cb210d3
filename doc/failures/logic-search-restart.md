# Logic: a restart during the band search left the old search running

## What was seen

The logic bench wrote CTRL with N = 6 twenty cycles into a band search for
N = 8 (check restart_during_search). The sequencer went back to PRESET as it
should, but the band output kept moving during the preset wait, at cycles
2288 and 2360 of the run, so the old search was still switching bands and
counting. The loop still locked, in the right band, because the old search
happened to count band 4 again after the ratio had changed.

## Cause

The band search took a one-cycle start pulse and ran to its end on its own.
A search lasts three or four windows of 72 cycles, up to 288 cycles, and the
preset wait was then 192 cycles. A restart in the first 90 or so cycles of a
four-window search left the old search busy when the new start pulse came,
so the pulse was dropped, and the sequencer then took the old search's
result. That result mixes
counts made at two divide ratios, and with another plant or another ratio it
can pick the wrong band.

## Fix

The sequencer now gives the search a level, high while it is in SEARCH. The
search starts when the level rises and stops at once when it falls, so a
restart always ends the old search before the preset wait. The same check
now shows no band change before the new search, and lock in band 4.

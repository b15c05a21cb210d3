# Equalizer: the unit-device DVVC costs four times the CPU

## What was seen

The rebuilt equalizer met its block targets at 6cd023a: the slowest mode
contracts by 0.513, 0.517 and 0.557 an update at the measured DVVC gains
(tt, ss, ff, model from the measured update and sensitivities), the five
DVVC offsets spread by 1.22, 1.82 and 1.39 ps (`make spread-dvvc`), and the
spread bench at tt read 1.42 ps settled and 1.58 ps from the rails after
ten updates (`python3 -m clockgen.spread --corner tt`). That one run took
7,212 s of CPU, against 1,387 s for the product's spread bench at tt in the
CI of 234c58a.

## Cause

The specification gives every device a 10 mV threshold offset, whatever its size, so
the DVVC reaches its offset target by building its integrator's input pair
and loads from 32 one-fin units a side, and its common-mode amplifier from
48 more. Each unit is a BSIM-CMG instance of its own. The core that the
spread and loop benches simulate grows from 489 devices to 1,669, 1,413 of
them in the equalizer, and its CPU a nanosecond from about 5 s to about
22 s. Fewer updates cannot win that back: ten updates of three cases are
240 ns of the core, six would still be some 4,500 s a corner.

## Fix

None yet. The product keeps its equalizer. The next design should cancel
the integrator's offset rather than average it over units: swap the two
sides of one amplifier on alternate updates (chopping), so that a
single-device pair's offset enters with alternate signs and the DVVC keeps
a device count near the product's.

## State

Open: rows spread, spread_rails, short_held (ss) and ref_spur (ss) stay in
the pending list with this design as a recorded attempt.

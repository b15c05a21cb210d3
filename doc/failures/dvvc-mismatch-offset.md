# DVVC: threshold offsets gave each DVVC several ps of offset

## What was seen

The spread bench ran the oscillator core at 5 GHz with a 10 mV sigma
threshold offset on every device (seed spread-a). With the equalizer off
the five output periods spread by 3.4 ps at tt. After the enable the
spread grew to 9.1 ps by update 12 and was still 5.7 ps after 40 updates
(`python3 -m clockgen.spread --corner tt --cases on --updates 40`).
After six updates it was 8.5 ps at tt, 8.7 ps at ss and 10.7 ps at ff,
over the 6 ps limit.

## Cause

The DVVC block bench on the five mismatched DVVCs of the same netlist
(`python3 -m clockgen.spread --corner tt --dvvc-offsets`) reads offsets
of -6.6 to +2.8 ps at tt, a spread of 9.5 ps, a spread of 15.9 ps at ss
and 8.9 ps at ff. At nominal devices the spread is 0.5 ps. The equalizer
settles where every DVVC reads zero, and the periods that hold these
offsets spread by 4.8 ps at tt, 8.2 ps at ss and 4.6 ps at ff. Keeping the
offsets on one group of devices at a time shows that the x and y
integrator amplifiers and their loads (Namp_x, Namp_y, Nload_x, Nload_y)
give 6.1 ps of the 9.5 ps, since they set the two virtual grounds that
the steered source and sink work into. The steering pairs give 2.5 ps.

The enable makes the first updates worse. While eq_en is low each level
sits 40 to 60 mV from vmid, because the reset switch carries the mismatch
current of its own y amplifier, and the first updates pass these levels
on to veq.

## Fix

Not fixed yet. The DVVC needs an offset well under 1 ps at 10 mV sigma,
for example integrators whose two virtual grounds are one node or are
trimmed, and the reset must leave level at vmid under mismatch.

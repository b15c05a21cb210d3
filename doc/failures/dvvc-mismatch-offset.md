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

The DVVC was rebuilt (83af619) with one window latch for both windows,
one source and one sink steered by the same pass and dump pairs in both
windows, and one fully differential integrator, so its zero no longer
rests on two independent virtual grounds. That left 5.4 ps at tt, most of
it from the integrator's input offset carried between the buckets by the
swapping lead nodes (see dvvc-lead-carry.md). The input pair and loads are
now unit devices in parallel and the source runs at 16 uA.

All figures are from transistors (schematic), seed spread-a, from
`make spread-dvvc CORNER=<corner>` (figures dvvc_offset_spread_ps and
dvvc_gain_mv_per_ps, the gain being the mean of the mismatched DVVCs).

| Commit | Design | tt | ss | ff |
|---|---|---|---|---|
| before 83af619 | two integrators | 9.5 ps | 15.9 ps | 8.9 ps |
| 83af619 | rebuilt DVVC, single-device pair | 5.41 ps (K 4.75) | not run | not run |
| 716418c | 16 units a side, 16 uA source | 1.82 ps (K 7.41) | 2.94 ps (K 4.15) | 1.97 ps (K 12.07) |
| fcbc364 | 32 units a side, 5 MOhm trim | 1.27 ps (K 7.78) | 1.94 ps (K 4.25) | 1.50 ps (K 13.48) |

The limit is 2 ps at every corner, and fcbc364 meets it at all three. The
gain still spreads 3.2 times over the corners, and level_mean_mv is +60,
+42 and +59 mV (tt, ss, ff), so the level's common mode does not yet rest
at vmid. Each corner costs about 680 s of CPU (230 s on 83af619).

# Equalizer: a rebuilt equalizer settled fast but did not hold its common mode

## What was seen

We rebuilt the equalizer against the slow update and the DVVC offsets
(design review R4-1 and R4-2). Each averaging circuit samples three DVVC
levels in phi1 onto holds of 140, 70 and 70 fF, joins them in phi2 and puts
them onto `veq` in phi3, against a stage input filter cut to 1 kOhm and
50 fF. DVVC j compares period j with period j + 2 in one fully
differential integrator. The block benches met the update targets:

| Figure (schematic, commit 84e0adb) | tt | ss | ff |
|---|---|---|---|
| eq_alpha x eq_beta (`benches/avg.sp`) | 0.838 | 0.838 | 0.832 |
| radius at K = 7 mV/ps/update (`python3 -m clockgen.eqbench`) | 0.489 | 0.515 | 0.491 |
| K for a radius of 0.6 or less | 4.7 to 23.4 | 4.8 to 17.3 | 4.1 to 22.9 |

The DVVC's integrator input pair and loads built from 16 one-fin units a
side (commit 716418c) spread the five offsets under seed spread-a by 1.82,
2.94 and 1.97 ps (`make spread-dvvc`), against 9.5, 15.9 and 8.9 ps before,
with K at 7.41, 4.15 and 12.07 mV/ps/update. With 32 units a side
(fcbc364) they spread by 1.27, 1.94 and 1.50 ps, with K at 7.78, 4.25 and
13.48.

In the transient the reset did not hold the levels. The enable bench
(`python3 -m clockgen.deck benches/eq_enable.sp`, 84e0adb) starts from an
operating point with every level 4 mV above vmid, but within the first
update with `eq_en` still low the mean of `veq[4:0]` fell 170 mV at tt,
came back by only 7 to 10 mV an update, and stepped by 45 mV at the enable
(24 mV at ss). The spread bench at ss (`signoff sim signoff/clockgen.toml
spread --corner ss`, 66a454d) ended with four levels railed near -290 mV,
spread_ps 12.40 and rail_spread_ps 11.92 after ten updates, and took
2198 s of CPU against the 1,000 to 1,250 s of the bench it replaces. At tt
the settled spread reached 4.21 ps over ten updates (design run on
84e0adb), and at ff the spread bench's tuning ran away before any update.

## Cause

The DVVC's level is one output of its differential integrator, whose
output common mode is set by the local feedback into its load gates, so
by thresholds and not by vmid. The DVVC bench reads the level's mean
117 mV (tt), 63 mV (ss) and 151 mV (ff) off vmid. The veq-mean loop must
then carry that whole difference through `trim`, 5 to 10 MOhm into 8 to
16 fF, which is slow and near the end of its range, and at ss it runs out.
K also spreads 2.9 times over the corners, so ss falls under the 4.8
mV/ps/update that its radius needs.

A common-mode feedback of the integrator referenced to vmid, through a new
`vmid` port on the DVVC (commit 4881b0d), held the reset at tt: the enable
bench's veq step fell from 81.3 mV on the merged design before it
(e7c3c04) to 2.64 mV, and 5.84 mV at ff, but at ss the veq mean still fell
85 mV in reset and stepped 35.2 mV. A second attempt with more headroom
for its pair (056760e) did not help ss and brought the tt fall back, and
was reverted.

## State

Not adopted. The product keeps the equalizer that the sign-off rows were
read on, and the spread, spread_rails and short_held rows stay in the
pending list with this rebuild as an attempt. The next steps are to tell
apart, at ss, the output common mode from the differential that `trim`
must carry in reset, and a DVVC bias whose current over capacitance tracks
the corners.

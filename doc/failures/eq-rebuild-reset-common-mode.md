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

## Later runs (6cd023a)

At ss the fall was not in the common mode after all. A copy of the enable
bench that printed one DVVC's nodes an update at a time read its output
common mode within 5 mV of vmid, but a differential of 200 mV with `trim`
at its rail: the window latch had come up open in the operating point and
poured the source into one bucket for 0.5 ns before any pulse ran. A
device that holds the latch closed while the start circuit's `run` is low,
and trim resistors of 1.25 MOhm in place of 5 MOhm, which make the mean
loop about one update fast, brought the enable bench to:

| Figure (6cd023a, enable bench) | tt | ss | ff |
|---|---|---|---|
| veq_rest_mv | +1.86 | -0.45 | +1.61 |
| veq_step_mv | 1.03 | 1.49 | 2.43 |

Integrating capacitors of 12.5 fF put the DVVC gain at 11.27, 6.08 and
17.55 mV/ps/update (`make spread-dvvc`), inside the range of every corner,
so the slowest mode contracts by 0.513, 0.517 and 0.557 an update (model,
from the measured update, lag and sensitivities), and the offsets spread
by 1.22, 1.82 and 1.39 ps. The spread bench at tt (ten updates, seed
spread-a) read spread_ps 1.42 and rail_spread_ps 1.58, against 9.54 with
the equalizer held in reset.

That run took 7,212 s of CPU, against 1,387 s for the product's spread
bench at tt in the CI of 234c58a (1,151 s in that of 7ee1cd7). The DVVC's
integrator pair and loads are 32 one-fin units a side, since the
specification gives every device the same 10 mV threshold sigma whatever
its size, and its common-mode amplifier adds 48 devices more, so the core grows from 489 devices to 1,669 and its CPU from
about 5 to about 22 s a nanosecond. The loop bench carries the same core,
so CI could not hold its CPU of 10,629 s with it.

## State

Not adopted, now for its cost: the product keeps the equalizer that the
sign-off rows were read on, and the spread, spread_rails, short_held and
ref_spur rows stay in the pending list with this rebuild as an attempt.
The design runs, notes and benches are on the record merge 5203ad9
(branch commits 6cd023a and 75aa1e6, with the equalizer and spread
documents there). The next design should cancel the integrator's
offset instead of averaging it over units: one amplifier of single devices
whose two sides swap on alternate updates (chopping), which keeps the
DVVC near the product's device count.

# DVVC: an open window latch at the start, and a slow mean loop

## What was seen

With the output common mode of the DVVC held at vmid (4881b0d), the enable
bench still rested with the `veq` mean 85 to 102 mV under vmid at ss and
stepped 35 mV at the enable. A copy of the bench that printed the nodes of
DVVC 0 an update at a time (`benches/eq_enable.sp` with extra `.save` and
`meas` lines, run from build/, ss) showed the output common mode
(`out_gate`) within 5 mV of vmid, but `level0` at 0.227 V and `out_r` at
0.426 V, a differential of 200 mV, with `trim` at 0.031 V, against the
rail. A second copy that wrote the start nodes showed `window` high in the
operating point with `run` low, and the buckets 54 mV apart within the
first 0.5 ns, before any pulse had run.

## Cause

The window latch has two states at DC, and only the pulses close it. At
ss the operating point picked the open state, so the source poured into
one bucket until the first closing pulse: 0.5 ns of 16 uA, some 8 fC,
which no partner window takes back. `trim` then has to carry it, and
through 5 MOhm a DVVC it could bring the levels back only some 7 to 16 mV
an update, against the rail.

With the latch held closed, a smaller kick of the other sign was left at
every corner (the levels 34 mV above vmid at tt, recovering by a quarter
an update), from the first windows after the start.

## Fix

`Nshut` (2 fins, gate `run_b`) holds the window latch closed while `run`
is low, so no window opens before the start circuit has seen the pulses.
`Rtrim` and `Rtrim_ref` went from 5 MOhm to 1.25 MOhm, which gives the
mean loop a time constant near one update and four times the range.

## Figures

Enable bench, `python3 -m clockgen.deck benches/eq_enable.sp --corner X`
(the diagnostic copy prints the same figures), schematic:

| Commit | Figure | tt | ss | ff |
|---|---|---|---|---|
| 4881b0d | veq_rest_mv | +2.17 | -84.9 | -6.36 |
| 4881b0d | veq_step_mv | 2.64 | 35.2 | 5.84 |
| latch held closed, 5 MOhm | veq_rest_mv | +34.0 | +29.3 | +24.7 |
| latch held closed, 5 MOhm | veq_step_mv | 26.6 | 19.2 | 20.8 |
| 6cd023a | veq_rest_mv | +1.86 | -0.45 | +1.61 |
| 6cd023a | veq_step_mv | 1.03 | 1.49 | 2.43 |

## State

Fixed for the reset. The first updates after the enable still move the
mean by 1.0 to 2.4 mV on the block bench, over the 1 mV target, and the
run with the ring running (`make loop-open`) is the check of record.

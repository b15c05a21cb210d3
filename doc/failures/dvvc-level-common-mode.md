# DVVC: the level's common mode was set by thresholds, not by vmid

## What was seen

The DVVC bench (`make spread-dvvc`, fcbc364) read the mean of the five
levels 60 mV (tt), 42 mV (ss) and 59 mV (ff) above vmid. On the merge of
the rebuilt averaging circuits and DVVC (e7c3c04), the enable bench
(`python3 -m clockgen.deck benches/eq_enable.sp --corner tt`) rested with
the `veq` mean 143 mV under vmid in reset, still drifting 21 mV an update,
and stepped by 81 mV after the enable.

## Cause

The integrator's output stage took its load gates from the mean of its own
outputs (Rmean into `out_gate`). That holds the output common mode without
a reference, where the pmos loads carry the output current, so it moves
with the thresholds and with whatever the transient draws from the outputs.
The veq-mean loop then has to carry the difference through `trim` as a
differential signal, slowly and near the end of its range.

## Fix

Each DVVC now has a `vmid` port and an error amplifier that compares
`out_gate` with vmid and drives the load gates (`load_gate`). The pair is
16 one-fin units a side and the mirror 8 units with 150 kOhm source
resistors, which put the mirror's diode near the load gate voltage and cut
its share of the offset. Ccm_l and Ccm_r (40 fF) from `load_gate` to the
outputs make the loads diodes at high frequency, so the amplifier's output
is the dominant pole. The amplifier's tail is two stacked one-fin devices
on the sink's gate (about 2 uA).

This is the design on the branch (4881b0d, restored by 11625f8). At ss
its load gate sits only 80 mV above the pair's tail in the operating point.
A second version (056760e) used an lvt pair, which lowers the tail by about
60 mV, and 4-fin loads, which raise the load gate by 30 to 55 mV. It was
worse at tt and no better at ss, so it was reverted.

## Figures

| Run | Commit | tt | ss | ff |
|---|---|---|---|---|
| `eq_enable.sp`, veq_rest_mv | e7c3c04 | -142.6 | | |
| `eq_enable.sp`, veq_step_mv | e7c3c04 | 81.3 | | |
| `eq_enable.sp`, veq_rest_mv | 4881b0d | +2.17 | -84.9 | -6.36 |
| `eq_enable.sp`, veq_step_mv | 4881b0d | 2.64 | 35.2 | 5.84 |
| `eq_enable.sp`, veq_rest_mv | 056760e | -135.3 | -80.2 | -7.01 |
| `eq_enable.sp`, veq_step_mv | 056760e | 81.6 | 34.8 | 6.57 |
| `make spread-dvvc`, offset spread (ps) | 4881b0d | 1.20 | | |
| `make spread-dvvc`, K (mV/ps/update) | 4881b0d | 9.07 | | |
| `make spread-dvvc`, level_mean_mv | 4881b0d | +38.5 | | |
| `make spread-dvvc`, offset spread (ps) | 056760e | | 1.95 | |
| `make spread-dvvc`, K (mV/ps/update) | 056760e | | 5.06 | |
| `make spread-dvvc`, level_mean_mv | 056760e | | +33.1 | |

The enable bench is `python3 -m clockgen.deck benches/eq_enable.sp
--corner X`. In the operating point of its reset, the first version holds
every level within 0.2 mV of vmid at tt and ss and 1.8 mV at ff. Note that
level_mean_mv of the DVVC bench is the mean of the levels alone, so it also
carries half the mean of the five differential ramps that `trim` has not
yet taken up, and it does not read the common mode by itself.

The enable bench takes 640 to 830 s of CPU and the DVVC bench 670 to
890 s at each corner. The equalizer's supply current rose from 292 to 309 uA at
tt in the DVVC bench, about 3.5 uA a DVVC.

## State

Open. The amplifier holds the reset at tt (veq_rest_mv +2.2, step 2.6 mV
against the 1 mV target) and nearly at ff, but at ss the `veq` mean still
falls 85 mV in reset and steps by 35 mV. Since an amplifier with more
headroom did no better at ss and lost tt, we do not yet know whether the
fall at ss is in the common mode or in the differential of the joined
integrators, which `trim` has to carry. The next step is to save `out_r`,
`load_gate` and `trim` of one DVVC in the enable bench at ss and tell the
two apart, and then to run the DVVC bench at ss and ff on 4881b0d.

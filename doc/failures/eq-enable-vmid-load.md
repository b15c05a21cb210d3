# Equalizer: the reset loaded vmid and the enable stepped the veq mean

## What was seen

The enable bench (`python3 -m clockgen.deck benches/eq_enable.sp --corner tt
--set settle=12 --set after=6`, run on the equalizer as it was before this
fix) drives the equalizer with equal 1 GHz pulses and takes vmid from the
bias block. While eq_en was low, vmid sat at 358.3 mV. Two updates after
the enable it had fallen by 5.2 mV, and the mean of veq[4:0] rose by 9.7 mV
within five updates. vmid is a 10k/10k divider, so a 5.2 mV step means
about 1 uA more or less drawn from it, and Icp follows vmid. The whole
transistor loop saw the same thing as a frequency step (vmid 347.7 mV low
and about 355 mV high; its eq_en rises 1 ns into the run).

## Cause

Three paths tied the equalizer to vmid, and each carried a different
current in reset and in operation:

| Path | Reset | Operation |
|---|---|---|
| Sink feedback divider of each DVVC (30 kOhm to vmid) | 0.55 uA out of vmid (out_x shorted to sum_x) | 0.82 uA into vmid |
| level tied to vmid in each DVVC | about 2.2 uA into vmid | none |
| veq tied to vmid in each averaging circuit | gate leakage of the tuning pair | none |

With level held at vmid and its gate at sum_x, the y amplifier does not
carry its own load current, so about 0.44 uA per DVVC flowed through the
level switch into vmid.

A second cause sits in the common-mode loop. Its amplifier has a DC gain
of about 18 (DC sweep of the five parts with the trim loads), so the veq
mean it holds moves by 1 mV for every 18 mV that trim must move. In reset
the integral path was cleared and the levels were held, and trim came to
rest far from the value it needs in operation. Also, once the windows run,
the steering leaves about 36 nA of charge on each sum_y at tt, which trim
must take up.

## Fix

The reset now leaves vmid alone and keeps the common-mode loop running:

- The five y integrators are joined while eq_en is low (level_bus and
  sum_bus), and every veq is tied to level_bus. The common-mode loop holds
  the joined levels, and the differential modes are cleared.
- Every window is held closed in reset, so no steered current flows from
  one DVVC to another through the joining switches.
- The sink feedback divider of each DVVC has its own resistors to the rails
  (680 kOhm from out_x, 240 kOhm to each rail).
- The integral path of the common-mode loop is no longer cleared.
- A 9.1 MOhm feed from vdd into each sum_y in reset stands in for the
  charge that the steering leaves in operation, and the trim path is
  2 MOhm (Rtrim_bias 4.1 MOhm to vss), so trim rests near its working
  value.

The enable bench then gives (settle 6, read over 5 updates,
`python3 -m clockgen.deck benches/eq_enable.sp --corner CORNER`):

| Figure | tt | ss | ff |
|---|---|---|---|
| vmid_step_mv | 0.0002 | 0.0002 | 0.0002 |
| veq_step_mv | 0.39 | 0.65 | 1.91 |
| veq_drift_before_mv | -0.72 | 0.07 | 0.00 |

vmid no longer moves. The veq mean stays within 1 mV at tt and ss but not
at ff (2.77 mV after a reset of ten updates), where the steering leaves more charge than the resistor feed
supplies. At tt the reset had not quite settled when eq_en rose (0.7 mV
in the last update before it). The feed was sized at tt, and a 10 MOhm
feed gave -0.42, -0.79 and -3.35 mV while a 7.5 MOhm feed gave +2.54,
+0.27 and -2.32 mV at tt, ss and ff (read over six updates, after four to
twelve updates of reset), so no fixed resistor meets 1 mV at all three
corners. The finding stays open at ff.

The loop bench at tt (`python3 -m clockgen.loopbench loop --corner tt`)
raises eq_en 1 ns after the operating point, before the reset has settled.
With this fix its ten transistor cycles, started in lock, ran from -10 ps
up to 47.3 ps and back to -0.5 ps, against 0 to -284 ps before, and the
veq mean fell by 7.4 mV in the first update and recovered within the ten
cycles.

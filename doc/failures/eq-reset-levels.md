# Equalizer: the reset does not hold the levels at vmid

## What was seen

The enable bench (`python3 -m clockgen.deck benches/eq_enable.sp --corner
tt`, 84e0adb, with the DVVC of 2ece289) starts from the operating point of
the reset, where every level and every `veq` sits 4 mV above `vmid`. Within
the first update of the transient, with `eq_en` still low, the mean of
`veq[4:0]` falls to 170 mV below `vmid`, and it then comes back by only 7 to
10 mV an update. When `eq_en` rises at update 6 it is still 163 mV low, and
it steps by 45 mV in the update after. At ss it rests 55 mV high and steps
by 24 mV. In the spread bench at tt the mean sits about 50 mV low in reset,
and `trim` runs from 0.21 V to 0.44 V and down to 0.145 V over ten updates.

## Cause

Not found. The operating point is right, so something that only runs in
the transient pulls the joined integrators: the window pulses, the
steering into the buckets, or the holds of the averaging circuits, which
put 280 fF on each level in every phi1. The common-mode loop then returns
the mean only at the rate that `trim` can drive through the 10 MOhm trim
resistors into 8 fF integrating capacitors.

## State

Open. The reset is part of the DVVC, which is being reworked on its own
branch, and the request with these figures is in the equalizer and DVVC
notes. The pre-run's open loop (`make loop-open`) was not run for the
bumpless enable, since the block bench already shows a step of tens of mV.

# Loop: the ten cycles started in lock drift after the equalizer fix

## Failure
With the equalizer's reset no longer loading vmid, the pump current per band and
the slow tuning path in place, the loop bench's ten transistor cycles still
left lock. At tt their phase error ran from -9.0 to -63.0 ps and the output
ran at 40.028 times the reference, so held_error_ps was 63.0 against the
specification's 25 ps. The CI run gave 63.0 (tt), 132.6 (ss) and 20.4 ps (ff).

## Causes
Two causes were found, each with its own run.

The restart kicked the circuit. Every transient started from printed node
voltages with `uic`. The BSIM-CMG devices have internal nodes (669 `#di` and
669 `#t` in the whole deck) that `.ic` cannot name, and `uic` starts them at
0 V. In the first 50 ps of the run vctrl rose 1.2 mV and each veq about 1 mV,
and the filter then took tens of ns to spread that charge into C1. Started
from the same node voltages without `uic`, vctrl moved under 0.01 mV (the
short run at tt, restarted for 2 ns both ways). This kick, not the ring's
switching, is what an earlier run read as 0.085% of extra frequency with
vctrl on the filter.

The equalizer is still settling when the ten cycles start. Open-loop runs of
the whole deck (pump off, the filter floating at the lock voltage, eq_en
rising at 1 ns, 150 ns at tt and ss, 60 ns at ff, still with `uic`) show the
ring frequency over each fb period after the enable:

| Corner | Updates 1 to 3 (MHz) | Updates 4 to 7 (MHz) | Later |
|---|---|---|---|
| tt | 1001.44, 1000.91, 1000.87 | 1001.04, 1001.25, 1001.39, 1001.42 | 1001.20 to 1001.34 up to update 18 |
| ss | 997.61, 995.54, 995.81 | 996.25, 996.71, 997.19, 997.65 | rising 0.45 MHz an update, 1000.33 at update 18 |
| ff | 1002.19, 1001.26, 1000.77 | 1000.36, 999.96, 999.65, 999.57 | not run |

At ss the mean of veq[4:0] falls from 332.6 mV to 323.3 mV in the first
update and climbs back by under 1 mV an update, and the slow common-mode
path of the averaging circuits sets that rate. The enable bench, whose ring
stages are parked, shows a step of only 0.65 mV at ss, so it misses this.

## Fix
The short run now starts from an open-loop pre-run of the whole deck that
runs three equalizer updates and half a divider cycle. Both filter nodes
then move along the tuning curve by the step from the pre-run's last fb
period to the target, and every other node keeps the pre-run's last value.
Every transient of the loop bench starts from an operating point with the
`.ic` nodes held, without `uic`. Runs of this bench at the three corners side
by side (`python3 -m clockgen.loopbench loop --corner tt`, and ss, ff):

| Corner | Step of the filter nodes | Phase errors (ps) | held_error_ps |
|---|---|---|---|
| tt | -7.22 mV | -11.7, -15.9, -21.0 ... -39.5, -41.1 | 41.1 |
| ss | +5.78 mV | -14.7, -25.6, -39.4 ... -151.9, -170.2 | 170.2 |
| ff | -2.74 mV | -4.7, 0.1, 6.5 ... 21.6, 21.3 | 21.6 |

The row is met at ff only. At tt the errors flatten near -41 ps, which is
where the whole transistor loop settles in lock (failure note *Loop: the
whole transistor loop locks with a -43 ps phase offset*), so the tt figure
is that offset more than a drift. At ss the drift follows the equalizer's
settling in the table above. Starting the ten cycles after more updates
would cut that drift, but each update adds 50 to 90 s of CPU to the
bench's critical path, and at ff the bench already needs about 20 minutes
of its 22.5. A DVVC rebuilt against threshold offsets, whose windows run
in reset, was tried and not adopted: the same bench gave 94.6, 67.3 and
90.8 ps at tt, ss and ff in a CI run, because that reset's common-mode
loop takes some 20 updates to settle from an operating point, and the
pre-run starts from one. Until the equalizer settles within
the pre-run's updates and the locked offset is traced, short_held stays in
signoff/pending with the CI figures.

## A start-up gear, tried and not adopted
With vcoarse started at vctrl (failure note *Loop: the whole transistor
loop locks with a -43 ps phase offset*) the loop bench gave 37.0, 144.3 and
24.8 ps at tt, ss and ff, and the pump's charge per cycle still grew at
every corner. Open-loop runs of the whole deck from that start (pump off,
filter floating, eq_en rising 10 ps in, eight updates; `make loop-open`
at each corner on the code of 4e765c8) show where the ring is after each
update:

| Corner | Ring over fb periods 1 to 7 (MHz) | Mean of veq[4:0] from vmid (mV) |
|---|---|---|
| tt | 1000.05, 999.75, 999.87, 1000.11, 1000.33, 1000.46, 1000.50 | +1.8, +1.8, +2.1, +2.5, +2.9, +3.1, +3.1 |
| ss | 994.98, 994.97, 995.41, 995.88, 996.34, 996.77, 997.16 | -8.2, -7.3, -6.4, -5.5, -4.7, -4.0, -3.3 |
| ff | 1001.27, 1000.80, 1000.57, 1000.26, 999.93, 999.70, 999.68 | +1.6, +1.2, +0.9, +0.5, +0.1, -0.2, -0.2 |

The ring follows the mean of veq, which steps at the enable (-8.1 mV at ss)
and comes back by about a ninth of its distance an update. The first guess
was that Rcouple and Ccouple (150 ns) in the averaging circuits set that
rate, so a switch with a resistor beside Rcouple, closed by a new eq_fast
line during the first 48 cycles of EQUALIZE, was tried in a working copy, with the same open-loop runs (a script
beside the repository, not kept, since the gear was taken out). Against
that copy's own run with the gear off (ss 995.02 to 997.19 MHz over the
same periods, veq mean -8.1 mV in the first), 150 kOhm closed for two
updates gave 995.41, 995.51, 995.91, 996.44, 997.01, 997.56 and
998.07 MHz at ss, 150 kOhm for five updates 995.41 to 998.43 MHz, and
400 kOhm for two updates 995.22 to 997.72 MHz; at tt two updates gave
999.79 to 1000.28 MHz against 1000.09 to 1000.54 MHz. The mean of veq came back at the same rate in every
case, because the common-mode loop already holds the sense gates near vmid
within an update (-1.8 mV at ss): what sets the rate is the share and
update path from the levels to veq, not the common-mode loop. The gear was
taken out again, with its logic.

In the product the EQUALIZE state runs 64 updates before the pump starts,
which brings the 8 mV step at ss down to well under 0.1 mV, so the drift
is the bench's: its pre-run runs three updates, and each further update
costs 50 to 80 s on the loop bench's critical path. The step at the enable
itself is the open finding eq_common_mode in signoff/pending.

# Loop: the short run's start failed when the pre-run landed outside the tuning points

## Failure
A loop bench run at a divide ratio other than 8, at a corner other than tt,
stopped between the pre-run and the short run with "the tuning curve is not
monotonic around the target". No figure of that run was printed.

## Cause
The bench measured the chosen band at two points 15 mV apart around the lock
that the band count and the fine gain predicted, and moved the short run's
start by the difference of two inversions of that curve, one at the target
and one at the frequency the pre-run ended at. The pre-run runs the whole
core with the equalizer enabled, so its frequency can lie outside the span
of the two points, and the inversion of a two-point curve outside its span
raised an error. Far from N = 8 the band count sits further from the
target, and the prediction lands further off.

## Fix
The two curve points are gone. The short run's start is now moved along the
line through the pre-run's own point, which holds wherever the pre-run
lands (`locked_start()`). Since the slow path became a transconductor, the
move goes mostly onto vcoarse: vcoarse moves by the pre-run's distance from
the target over Kc + Kf/A, and vctrl and n1 by that over A, where A is the
slow path's DC gain (27 at tt). The behavioural settling run follows the
line of Kf through the lock point (`fine_line()`), and a pre-run far from
that point only gives a larger move. `tests/test_loopbench.py` carries a
pre-run 30 MHz off the target, which moves vcoarse by 12 mV.

The runs at N = 6 and N = 7 that show the fix are recorded in
*Simulation runs* (Divide ratio).

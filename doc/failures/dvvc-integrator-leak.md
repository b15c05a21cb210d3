# DVVC: the integrator leaked with a DC gain near 16 mV/ps

## What was seen

The first DVVC integrated on capacitors to ground. With equal periods its
outputs settled within about 20 updates to levels that depended on the
device, and a known period difference gave only 16 mV of output per ps in
steady state. The loop model needs several hundred mV/ps for the residual
of a 4 ps stage error to fall under 0.5 ps.

## Cause

The source and the sink fed the integrating nodes directly, and at 0.7 V
neither could be cascoded well enough: their output conductance was about
2 uS per branch, and the integrating node moves by the whole state.

## Fix

The integrators are now Miller integrators, so the source and the sink see
virtual grounds that hardly move. A second, smaller leak remained, because
the finite gain of the amplifiers moves the virtual grounds by a few mV
with the state (time constant about 17 updates). Holding out_x, which only
balances the sink against the source, rather than the mean of both outputs
keeps sum_x still. The time constant is now about 43 updates at tt, a DC
gain near 90 mV/ps.

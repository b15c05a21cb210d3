# Loop bench: timestep too small at the PFD input

## What was seen

The behavioural settling run with a 10 ps step limit stopped with
"timestep too small" at the PFD's ref input about 25 ns in. Gear
integration moved the failure to 61 ns, and a tighter truncation-error
tolerance did not help.

## Cause

The ref input is fed through 1 kOhm into a fraction of a femtofarad, a time
constant far below the step. With large steps on that node the gate model
of the input devices fails to converge near their switching point.

## Fix

Every loop-bench transient holds the step at 4 ps, the step of the CPU-time
measurement, with chgtol=1e-19. The ring and divider benches found the same
limit on their own nodes.

# Loop bench: a start-up pulse from the PFD

## What was seen

In the first behavioural settling run the phase error went from -10 ps to
-394 ps over the first four reference cycles, although the filter started
at the fitted lock voltage, and it took over 30 cycles to come back.

## Cause

The pump was enabled from the start. The PFD's dynamic flip-flops come out
of the operating point in an arbitrary state, and an fb edge that arrives
before the first reference edge sets DN until that reference edge comes.
Either gives a pulse of up to a reference period, tens of millivolts on C2.

## Fix

cp_en is low through the operating point and rises 1 ns before the first
reference edge, after the fb edge that precedes it, so the PFD leaves reset
cleanly and its first pulse is the intended phase error. The control logic
must release the pump the same way.

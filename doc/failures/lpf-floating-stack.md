# Operating point lost at ff with stacked preset switches

## Seen

With a two-gate stack for each preset switch in lpf, every operating point of the pump bench failed at ff, with NaN on every node. tt and ss converged.

## Cause

With preset low, the node between the two gates of a switch connects only to two off devices. At -40 C their leakage is so small that the node is left undefined and the solver diverges.

## Fix

Each preset switch is a single device. Leakage is no concern, because the source side sits at vmid and an off switch has about -0.35 V on its gate.

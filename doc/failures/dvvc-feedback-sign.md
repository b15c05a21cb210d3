# DVVC: the common-mode feedback had the wrong sign

## What was seen

In the first Miller integrator both outputs ran to vss within two updates
and the sink gate ran to vdd, while the virtual grounds sat near 0.55 V.

## Cause

The sink gate was coupled capacitively from the two outputs. Charge into
the virtual grounds lowers the outputs of a Miller integrator, so the
coupling lowered the sink current when the outputs fell, which is positive
feedback.

## Fix

The feedback now goes through an inverting stage (Ncmfb with a resistor
load), so the sink gate rises when the outputs fall. A 50 fF filter on the
sink gate made the loop ring for 40 ns after the release of eq_en, and
it was cut to 30 fF with the sense divided down to 15%.

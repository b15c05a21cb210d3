# Divider toggle flip-flop never toggled

## Seen

In the first transistor cut at tt the toggle output fell on each rising edge of q2 and came back high within 100 ps, so fb never switched.

## Cause

The first stage of each TSPC flip-flop had its clock pmos next to vdd and the data pmos next to the latch node. When the data input fell while the clock was high, the data pmos turned on and the node between the two pmos, charged to vdd, shared onto the latch node and raised it to 0.26 V. That half-discharged the stage-2 node and flipped the output back.

## Fix

In all three flip-flops the clock pmos now sits next to the latch node and the data pmos next to vdd. A data change while the clock is high then only moves the node between the pmos, which the off clock device keeps away from the latch node.

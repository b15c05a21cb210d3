# PFD reset left up_n half way when ref was low

## Seen

With fb 100 ps ahead of ref, the first PFD cut started in the state where up stays high for most of the reference period. Each fb edge then reset both flip-flops while ref was low, and up_n stopped at 0.45 to 0.55 V instead of returning to vdd. up sat near mid-supply, so both pump switches of the up source were half on.

## Cause

The reset ends as soon as either flip-flop is cleared. The dn side cleared first, the reset went away, and up_arm precharged at once because ref was low. That turned off the pmos that was still pulling up_n high.

## Fix

A pmos gated by up_early (the inverse of up_n) was put in series with the precharge path of each flip-flop, so up_arm can only precharge once up_n is fully high. A short reset now always completes. The same run gives a clean 100 ps dn pulse once the bench starts with en low, so that the first edges pair up the right way.

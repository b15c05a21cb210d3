# PFD set node dropped to 0.57 V while ref was low

## Seen

At ss, up_n and dn_n sat at 0.57 V instead of 0.665 V for the whole low half of every reference cycle. The flip-flops still worked, but with 100 mV less margin against leakage and noise.

## Cause

The series pull-down of up_n had the up_arm device on top and the ref device at the bottom. The node between them was left discharged while ref was high. When ref fell and up_arm precharged, the top device turned on and up_n shared its charge with that node.

## Fix

The two devices were swapped, so the ref device sits next to up_n and isolates it while ref is low. up_n now holds within 20 mV of vdd for the 4 ns half period at ss and 125 C.

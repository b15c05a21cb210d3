# Divider gave divide by 4 at ss, 450 MHz, divide by 8

## Seen

At ss (125 C) with a 450 MHz clock and nsel = 10 the bench measured a ratio of 4.0 instead of 8. The toggle flip-flop output sat near 0.4 V and fb followed the prescaler.

## Cause

The toggle flip-flop is clocked by q2, whose high and low phases last two clock periods (4.4 ns) in this mode. During the high phase latch3 floats low. Leakage of its lvt clock pmos raised it from 0.04 V to 0.18 V, the stage-2 node discharged slowly through the half-on nmos, and the output settled between the rails.

## Fix

The three pmos that leak onto latch3 and pre3 while they float were made rvt, which leaks about a fifth as much at ss and 125 C. latch3 now stays below 0.06 V and pre3 droops by 70 mV over the 4.4 ns phase. The divider then works at 450 MHz and 1.6 GHz at every corner, and also at ff with 125 C and 0.665 V, where leakage is highest.

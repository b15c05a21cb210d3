# PFD reset overlap under 30 ps at ff

## Seen

The first cut, with the reset taken straight from the gate of the two set nodes, gave a UP and DN overlap of 22 ps at ff and 41 ps at ss. The architecture asks for at least 30 ps at ff, so that both pump switches turn fully on, and at most 80 ps at ss.

## Cause

The reset loop was only three gate delays long (reset gate, clearing of up_arm, restoring of up_n). An rvt reset gate added just 3 ps at ff and twice that at ss, which spent the ss margin faster than it helped ff.

## Fix

Two 1-fin lvt inverters were added after the reset gate. With the stack order fix and the 4-fin output drivers that the pump needs, the overlap is now 35 ps at ff, 46 ps at tt and 64 ps at ss. The ss to ff ratio of about 1.9 leaves roughly 5 ps of margin at ff and 15 ps at ss.

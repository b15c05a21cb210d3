# Idle-branch offset at the bottom of the window at ss

## Seen

In the first cp_amp, a two-stage buffer with lvt input pairs, vbuf sat 8.4 mV above vctrl at vctrl = 0.2 V at ss, close to the 10 mV allowed. At tt the same point was 0.3 mV.

## Cause

At the bottom of the window only the pmos input half conducts. Its tail sits one pmos Vsg above vin, about 0.42 V at 125 C, and the output node of that half sat near 0.36 V. The input device on the output side was left with 60 mV across it and fell into triode.

## Fix

The pmos input pair is rvt, which lifts the tail by about 0.08 V, and the nmos mirror under it is rvt too, so that its diode sits near the output node. The present cp_amp keeps both choices. The bench now gives 4.8 mV at ss over the whole window.

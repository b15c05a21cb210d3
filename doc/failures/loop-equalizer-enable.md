# Loop: the equalizer's enable moved the ring 0.8%

## What was seen

The one run of the whole transistor loop over 64 reference cycles at tt
(`make loop-full` with the stock ngspice, 70 minutes of CPU) started from
the locked state of the behavioural run with a 100 ps phase error and
enabled the equalizer 1 ns in. The mean of veq[4:0] rose from vmid
(347.7 mV) to about 355 mV within six updates, and the ring ran about 0.8%
fast. The pump pulled vctrl down by 8 mV, and the phase error swung to
-285 ps and was still -130 ps after 64 cycles, a lock error of 176 ps over
the last 16 cycles. The behavioural settling run, which has no equalizer,
settles the same step to 11 ps.

## Cause

The equalizer's common-mode loop holds the mean of the DVVC integrator
outputs at vmid, not the mean of veq. The two differ by about 5 mV with
equal stage delays, and the hold capacitors jump by about 50 mV when eq_en
rises. A common-mode shift of veq is a frequency step to the loop, and the
filter's zero at 330 kHz settles it slowly.

## Fix

The equalizer now rests at vmid while eq_en is low (every level tied to
vmid, failure note *Equalizer: veq sat 20 mV below vmid while eq_en was
low*), and its common-mode loop holds the mean of veq itself at DC. The
step in ring frequency between the equalizer off and on fell from +0.76% to
-0.27% at tt and from +0.86% to +0.07% at ss, but grew from +0.41% to
-0.54% at ff. The enable still moves the mean of veq by up to 19 mV within
single updates, and the ten-cycle transistor run at tt still drifts by
0.35% (the mean of veq is 11 mV above vmid after ten updates). A second
full run at tt (4436 s of CPU) swung to -284 ps and ended at 47.9 ps over
the last 16 cycles, better than 176 ps but still over the 25 ps of the
specification. The finding stays open in the pending list.

The reset itself loaded vmid, and the common-mode loop could not hold the
veq mean across the enable. Both are described, with the reset that
replaced this one, in the failure note *Equalizer: the reset loaded vmid
and the enable stepped the veq mean*.

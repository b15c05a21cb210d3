# Ring: corner spread wider than the band plan

## What was seen

The first stage was sized for band 0 and checked at every corner before the
band loads were added. Its frequency over the control window was:

| Corner | vctrl 0.2 V | vctrl vdd - 0.2 V |
|---|---|---|
| tt | 975 MHz | 1423 MHz |
| ss | 612 MHz | 827 MHz |
| ff | 1669 MHz | 2526 MHz |

The top of the window at ss is 0.58 of tt and the bottom at ff is 1.71 of tt.
The band plan assumed 25% either way. With 11.5% steps and a 16% span, eight
bands cover about 2.3 to 1 at tt, but these corners need about 3.8 to 1, so
the ring could not reach 1.0 GHz at ss and 750 MHz at ff with one set of loads.

## Cause

Two spreads multiply. The load is almost all ideal capacitance, which moves
by 20% with cscale. The drive current of a device at full gate voltage moves
from 0.65 of tt (ss, 125 C, 0.665 V) to 1.37 of tt (ff, -40 C, 0.735 V). With
cscale fixed at 1 the stage alone still spread from 0.69 to 1.44.

## Fix

The band step was raised to 19% and the span of each band to about 31% at tt
(25% at ss), which keeps adjacent bands overlapping by at least 17% at ss.
The ring bench then gives:

| Corner | fmin_mhz | fmax_mhz | overlap_pct |
|---|---|---|---|
| tt | 394 | 1823 | 31.7 |
| ss | 244 | 1101 | 16.9 |
| ff | 685 | 3138 | 38.1 |

The wider span raises Kv to about 0.9 of the frequency per volt at tt, where
the loop plan used 0.53. The charge-pump code of each band must come down by
about the same ratio, and half a band step is now 9.5% (6 counts in 64
reference cycles), which is more than the band search's 5-count limit.

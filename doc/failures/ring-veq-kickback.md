# Ring: veq kickback slowed the ring in the band search

## What was seen

With the real equalizer on the ring bench (eq_en low, so that every veq is
held at vmid as in the band search), band 0 at the top of the window ran at
1791 MHz at tt, against 1825 MHz with ideal veq sources. The veq nodes sat
within 1 mV of vmid on average but rippled by 33 mV peak to peak.

## Cause

The veq devices sit in the shared tail, whose voltage jumps at every falling
edge of the stage. Their gate capacitance couples about 0.5 fC into veq at
each edge. The equalizer holds veq with a 10 fF output capacitor through a
one-fin switch, which cannot absorb that charge, and the ring responds to the
ripple unevenly, so its mean delay grows.

## Fix

Each stage now feeds its veq gates through 20 kOhm into a local 100 fF
capacitor. The ripple on veq fell to 5 mV and band 0 at the top of the
window came back to 1823 MHz. The filter's pole near 80 MHz lies far above
the equalizer loop, but at low frequency the equalizer output now sees
about 120 fF instead of 18 fF, which lowers its update gain.

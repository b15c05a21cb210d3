# Divider dummy drew 16 to 21% less clock charge than the divider

## Seen

The first div678_dummy was a copy of the divider's input inverter with drains tied to their own sources. The bench measured 0.19 fF for the dummy against 0.24 fF for the divider at tt, 20.6% low at ss and 16% low at ff. The limit is 5%.

## Cause

The drain of the real input inverter swings against its gate, so the gate also moves the charge of the gate-drain overlap once more. A tied-off copy has no such swing. A plain extra fin tied to a rail made up the difference at tt but missed by 4.9% at ff, because channel charge and overlap charge scale differently over the corners.

## Fix

Two nmos fins with source and drain at vdd were added to the dummy. Their channel never forms, so they add only overlap charge, which tracks the missing Miller charge. The dummy now agrees with the divider within 1.1% at 450 MHz and 1.6 GHz at every corner, and within 0.8% at the two crossing corners.

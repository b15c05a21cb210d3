# Divider dummy: singular operating point

## What was seen

The first oscillator-core deck (ring, multiplier, equalizer, divider and
nine dummies) failed its operating point at tt, with every node NaN.
ngspice named the internal drain and thermal nodes of the dummies' devices
as singular.

## Cause

The dummy copied the divider's input devices with drain and source tied to
one rail. BSIM-CMG then has no drain-source voltage and leaves its
internal nodes undetermined once gmin stepping releases them.

## Fix

The dummy is now a working copy of the input inverter, driving 0.7 fF in
place of the nine clock fins behind the real one. Its input charge matches
the divider's within 0.2% at tt (divider bench, cin_mismatch_pct).

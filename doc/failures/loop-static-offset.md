# Loop: the whole transistor loop locks with a -43 ps phase offset

## Failure
The whole transistor loop over 64 reference cycles at tt (`make loop-full`,
started from the pre-run with a 100 ps step on its first fb edge) settles,
but not to the behavioural settling run's static offset of -9.25 ps. Its
phase error runs from +88.3 ps through zero at cycle 8 to -58.6 ps at
cycle 22, and then lies flat at -42.4 to -42.9 ps over the last twenty
cycles, so lock_error_ps (the last 16 cycles) is 42.9 ps against the
specification's 25 ps lock error. The output runs at 40.0102 times the
reference over the window, so the spur fit gives no figure. The run took
4876 s of CPU for the 64 cycles and 240 s for its pre-run.

## What is known
The offset is static: the last twenty errors move by under 0.5 ps. fb leads
the reference, so each cycle's PFD pulse is a down pulse of about 43 ps,
which takes about 0.47 fC from the filter at the 11 uA of band 3's pump
code. The edges are sharp at the PFD (fb 7 ps and ref 12 ps from 20 to
80%), and the error is -40.9 ps at 0.2 V and -44.8 ps at 0.5 V, so it is
not an artefact of the threshold at which the bench times the edges.

The oscillator core draws 15 nA from vctrl at the lock voltage (a tuning
point of band 3 at 0.3986 V with vctrl from a source, eq_en low), 12 nA of
it through the slow path's 4 MOhm to vcoarse. That would move the offset by
about +11 ps, the other way. What supplies the 0.47 fC a cycle, or moves
the pump's balance in the whole deck away from the settling run's (where
the same PFD, pump, bias and filter see a behavioural ring), has not been
traced. The likely paths are vmid, which the equalizer and the slow path
load in the whole deck and which sets the pump's bias, and coupling of the
ring's switching into the pump's bias nodes.

## Effect
The ten transistor cycles of the loop bench start from the settling run's
offset, so at tt they run toward -43 ps: their errors end at -41.1 ps and
flatten there. Row short_held cannot be met at tt while the locked offset
is over 25 ps. An offset of this size at ss would give a spur near
-58 dBc, from the -91 dBc for 1 ps of the pump document, within the
specification's -35 dBc.

## Fix
Not done. The next step is a whole-deck run at lock that saves the pump's
up and down currents, vmid and the bias currents, against the same
quantities in the settling run. Listed in signoff/pending under
short_held.

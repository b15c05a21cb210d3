# Model: no slow path, one lock point and a cold start without its waits

## Failure
The model had no slow tuning path, although the coarse gain is 2.3 to 2.7
times the fast one. It read every bandwidth with Kv where the loop hands
over after the search, with `vcoarse` still at vmid, and not where the
loop settles. Its equalizer was one 1.06 MHz pole, and its cold start went
straight from reset into the search and from the search into the pump. At
tt it gave 3.79 to 3.97 MHz and a cold start of 3.73 us (model bench on
commit 0eb2034), while the whole transistor loop started with `vcoarse` at
vmid sat at -42.9 ps, where the model could show nothing but the pump's
own settling.

## Cause
The model was written before the slow path existed, and the bench measured
only the ring's fast curve with `vcoarse` held at vmid. The fast curve
bends, so Kf at the settled point differs from Kf at the hand-over by up
to 22% (ss, N = 6), and the bandwidth by up to 21%. The cold start skipped
the preset wait, EQUALIZE and the search's settling cycles, 2.8 us in all
with the logic as it now stands.

## Fix
The model carries the slow path as a first-order block that the model bench
measures by AC (lowpass or integrating, both parameters), the ring's gain
Kf + Kc H(s) and the slow path's load on `vctrl`. The model bench finds the
hand-over and settled points of every target from three tuning points with
`vcoarse` at vmid and one with `vcoarse` moved, and the rows take the worse
of the two. The equalizer is in the model as its sampled update, with its
wiring read from the netlist. The cold start runs the sequencer's states
with the cycle counts read from the RTL, and the plant's preset follows the
measured switches. At tt the bandwidth is now 4.09 to 4.71 MHz at the
hand-over and 4.52 to 5.45 MHz settled, and the cold start 6.53 us
(*Phase-domain model*, Results per corner). The hand-over start gives
-41.7 ps at the end of a 100 ps step, against the transistor run's flat
-42.4 to -42.9 ps, but not its faster transient (*Phase-domain model*,
Phase-step response).
